// ----------------------------------------------------------------------
// spef.hpp: IEEE 1481 SPEF reader
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace olct {

// Every reader error names the file and line: "path:line: what"
class SpefError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------
// Names
// ----------------------------------------------------------------------
//
// Every name that the model holds is expanded through *NAME_MAP and then
// unescaped, so it compares equal to the same name read from the Verilog
// netlist. A backslash and the character after it stand for that character
// (q\[3\] is q[3], ctrl\.state\.out\[0\]\$_DFF_P_ is
// ctrl.state.out[0]$_DFF_P_). An escaped hierarchy divider reads as the
// divider itself, so with *DIVIDER / both a\/b and a/b are the name a/b.
//
// An instance pin is split at its last delimiter that is not escaped before
// the parts are unescaped (a\:b:CLK is instance a:b, pin CLK). Node names of
// *CONN, *N, *CAP and *RES are unescaped whole, so a node keeps the net:index
// form (q\[3\]:12 is q[3]:12) and a pin node stays instance:pin.
//
// Where *BUS_DELIMITER gives other brackets than [ ], unescaped brackets
// of the file read as [ ] (with <> the net q<3> is q[3]); a bus delimiter
// without a closing bracket is refused.
//
// Where *DELIMITER is not ':', the last unescaped delimiter of every node
// name reads as ':' (with *DELIMITER . the node b0.A is b0:A), the form in
// which the rest of the program names pins and nodes.
//
// Two names that are written differently but read the same stop the read
// at the second, when both are nodes of one net, both are nets, or both are
// ports. A backslash that ends a token stops the read as well.

// One *CONN entry. Names are expanded through *NAME_MAP: a port is "clk",
// an instance pin "b0:A" (instance, delimiter, pin)
struct SpefConnection {
  enum class Kind { port, pin };
  Kind kind = Kind::pin;
  std::string name;
  std::string instance;     // pin only
  std::string pin;          // pin only; the port name for a port
  char direction = 'I';     // I, O or B as written
  bool has_xy = false;
  double x_um = 0;
  double y_um = 0;
  std::string driving_cell; // *D, empty when absent
  double load_farads = -1;  // *L, -1 when absent
  int line = 0;
};

// An internal node's *N entry (net:index with *C x y)
struct SpefNodeCoordinate {
  std::string node;
  double x_um = 0;
  double y_um = 0;
  int line = 0;
};

// A *CAP entry: ground (node2 empty) or coupling to another net's node
struct SpefCapacitor {
  std::string id;
  std::string node1;
  std::string node2;
  double farads = 0;
  int line = 0;
  bool coupling() const { return !node2.empty(); }
};

struct SpefResistor {
  std::string id;
  std::string node1;
  std::string node2;
  double ohms = 0;
  int line = 0;
};

struct SpefNet {
  std::string name;
  double total_farads = 0;  // as declared on the *D_NET line
  int line = 0;             // of the *D_NET line
  std::vector<SpefConnection> connections;
  std::vector<SpefNodeCoordinate> coordinates;
  std::vector<SpefCapacitor> capacitors;
  std::vector<SpefResistor> resistors;
};

struct SpefPort {
  std::string name;
  char direction = 'I';
  int line = 0;
};

struct Spef {
  std::string path;
  std::string design;
  char divider = '/';
  char delimiter = ':';            // as written; node names always take ':'
  double time_scale = 1e-9;        // seconds per *T_UNIT
  double capacitance_scale = 1e-12;// farads per *C_UNIT
  double resistance_scale = 1;     // ohms per *R_UNIT
  std::vector<SpefPort> ports;
  std::vector<SpefNet> nets;       // in file order
  std::size_t coupling_capacitors = 0;

  // By the unescaped name
  const SpefNet* find_net(const std::string& name) const;
};

// Reads a SPEF file. Values are converted to farads and ohms, names as
// given under Names above. Throws SpefError naming the file and line on a
// construct the reader does not know, a bad number, a missing *END, a *name
// that *NAME_MAP lacks, or a name that the escape rules refuse.
Spef read_spef(const std::string& path);

}  // namespace olct
