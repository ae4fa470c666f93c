// ----------------------------------------------------------------------
// transient.hpp: MNA transient of one RC net driven by a ramp
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "spef/spef.hpp"

namespace olct {

// A net that cannot be solved (a floating node, a negative value, a bad
// step count or window) or a pin that does not complete its edge in the
// window. The message names the net and the node or element.
class SolverError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A linear RC net whose capacitors are all grounded
struct RcNetwork {
  struct Resistor {
    std::size_t a = 0;
    std::size_t b = 0;
    double ohms = 0;
    std::string id;   // for messages: the SPEF id, or any name
  };
  std::string name;                 // net name, for messages
  std::vector<std::string> nodes;   // node names, index = position
  std::vector<double> farads;       // grounded capacitance at each node
  std::vector<Resistor> resistors;
  std::size_t source = 0;           // the node that the driver drives
  std::map<std::string, std::size_t> aliases;  // other names of nodes

  // Index of a node by name or alias; throws SolverError naming the net
  std::size_t node(const std::string& name) const;
};

// A ramp of the whole swing, 0 to 1, from start to start + ramp, behind
// resistance. Resistance 0 is an ideal source that holds the source node
// (the root port's ramp); above 0 the source node is driven by the
// Norton equivalent, a current ramp / resistance in parallel with
// 1 / resistance. Times are from the driver input's threshold crossing.
struct RampSource {
  double start = 0;       // seconds
  double ramp = 0;        // seconds, 0-100 %, zero or above
  double resistance = 0;  // ohms, zero or above
};

// Fractions of the swing travelled at which crossings are taken
struct Thresholds {
  double lower = 0.2;   // slew_lower_threshold_pct / 100
  double middle = 0.5;  // output_threshold_pct / 100
  double upper = 0.8;   // slew_upper_threshold_pct / 100
};

struct TransientOptions {
  int steps = 4000;
  // End of the window in seconds from the input's crossing. 0 takes
  // start + ramp + 10 times the largest Elmore delay of the net,
  // including the source resistance. The integration runs from start.
  double window_end = 0;
};

struct PinCrossing {
  std::string node;
  double delay = 0;   // middle crossing, seconds from the input's crossing
  double slew = 0;    // lower to upper crossing time, seconds
  double elmore = 0;  // Elmore delay from the source, including its resistance
};

struct TransientResult {
  double window_end = 0;      // seconds
  double step = 0;            // seconds
  int steps = 0;
  double largest_elmore = 0;  // seconds, over every node
  PinCrossing source;         // the source node
  std::vector<PinCrossing> pins;  // in the order asked
};

// Elmore delay of every node from the source: G^-1 C 1 with the source's
// resistance in G (or the source node held, for an ideal source)
std::vector<double> elmore_delays(const RcNetwork& network, double source_resistance);

// Trapezoidal rule at a fixed step of (window_end - start) / steps, the
// matrix 2C/h + G factored once by Eigen's SimplicialLDLT. A step input
// (ramp 0) takes its first step as two backward-Euler half steps on the
// same matrix, which settles nodes without capacitance. Crossings by
// linear interpolation between steps, the first crossing of each
// threshold. A pin (or the source node) that has not passed the upper
// threshold at the window's end throws SolverError naming the net and
// the pin. So do a node that the source does not reach through
// resistors, a resistance at or below zero, a negative capacitance, a
// step count below 1, a window that ends at or before the ramp's start,
// a pin that the net lacks and thresholds out of order.
TransientResult solve_transient(const RcNetwork& network, const RampSource& source,
                                const std::vector<std::string>& pins, const Thresholds& thresholds,
                                const TransientOptions& options = {});

// The net of a SPEF: every resistor, ground capacitors at their node,
// coupling capacitors grounded at their own net's node with a factor of 1,
// and pin_farads added at named nodes (load pins, "instance:pin"). The
// source is root, placed first; the other nodes follow in order of first
// appearance on resistors, then capacitors. A net without resistors is
// one node, root, holding all of its capacitance. Throws SolverError
// naming the net for a root or pin node that the net does not hold.
RcNetwork network_from_spef(const SpefNet& net, const std::string& root,
                            const std::map<std::string, double>& pin_farads);

}  // namespace olct
