// ----------------------------------------------------------------------
// verilog.hpp: structural Verilog reader
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace olct {

class NetlistError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct VerilogPort {
  std::string name;
  std::string direction;  // input, output, inout
  int line = 0;
};

// A pin connected to W > 1 bits is split into pins PIN[W-1] ... PIN[0]
struct VerilogInstance {
  std::string name;
  std::string cell;
  std::vector<std::pair<std::string, std::string>> connections;  // pin, net ("" when left open)
  int line = 0;
};

// Buses are split into bits named BUS[INDEX], listed MSB first. Nets joined
// by assign appear in connections under one representative name.
struct VerilogModule {
  std::string path;
  std::string name;
  std::vector<VerilogPort> ports;
  std::vector<std::string> wires;
  std::vector<VerilogInstance> instances;
  std::set<std::string> constants;                          // 1'b0, 1'b1, 1'bx where used
  std::map<std::string, std::vector<std::string>> aliases;  // representative, every name of its net
};

// Reads one module of structural Verilog as Yosys and OpenROAD write it:
// port list (plain or ANSI), input/output/inout and wire declarations with
// or without a bus range, cell instances with named connections of nets,
// bit and part selects, sized constants and concatenations, assign between
// nets, comments and escaped identifiers.
//
// The representative of nets joined by assign is the input port bit, else
// the constant, else the first declared port bit, else the first declared
// name. Two input ports, an input port and a constant, or two different
// constants on one net are refused; an output tied to a constant is read.
//
// Throws NetlistError naming the file and line on anything else, a net that
// is never declared, or a second module.
VerilogModule read_verilog(const std::string& path);

}  // namespace olct
