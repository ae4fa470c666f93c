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
  char delimiter = ':';
  double time_scale = 1e-9;        // seconds per *T_UNIT
  double capacitance_scale = 1e-12;// farads per *C_UNIT
  double resistance_scale = 1;     // ohms per *R_UNIT
  std::vector<SpefPort> ports;
  std::vector<SpefNet> nets;       // in file order
  std::size_t coupling_capacitors = 0;

  const SpefNet* find_net(const std::string& name) const;
};

// Reads a SPEF file. Values are converted to farads and ohms. Throws
// SpefError naming the file and line on a construct the reader does not
// know, a bad number, a missing *END, or a *name that *NAME_MAP lacks.
Spef read_spef(const std::string& path);

}  // namespace olct
