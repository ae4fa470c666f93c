// ----------------------------------------------------------------------
// pi.hpp: admittance moments and the pi model of a tree net
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "spef/spef.hpp"

namespace olct {

class PiError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ... at the root
struct Moments {
  double y1 = 0;  // farads
  double y2 = 0;  // farads^2 ohms, zero or below
  double y3 = 0;  // farads^3 ohms^2, zero or above
};

// O'Brien and Savarino: c_near at the root, resistance to c_far. A net
// whose moments give no pi (no resistance carries any capacitance) is a
// lumped load: c_near holds y1, resistance and c_far are zero, and lumped
// is set with the reason in note.
struct PiModel {
  double c_near = 0;
  double resistance = 0;
  double c_far = 0;
  bool lumped = false;
  std::string note;
  double total() const { return c_near + c_far; }
};

// Moments by path tracing from root (a node or pin name of the net, as the
// SPEF reader expands it). Ground capacitors count at their node, coupling
// capacitors at their own net's node with a factor of 1, and pin_farads
// adds capacitance at named nodes (load pins). Throws PiError naming the
// net for a node that root does not reach through resistors, a resistor
// loop, a pin_farads node that is not on the net, or a negative value.
Moments net_moments(const SpefNet& net, const std::string& root, const std::map<std::string, double>& pin_farads);

// The node at which each capacitor of net.capacitors counts, in order: its
// own node, or for a coupling capacitor the end that lies on the net.
// Throws PiError for a coupling capacitor with neither end on the net.
std::vector<std::string> capacitor_nodes(const SpefNet& net);

// C_far = y2^2 / y3, C_near = y1 - C_far, R = -y3^2 / y2^3
PiModel pi_from_moments(const Moments& moments);

}  // namespace olct
