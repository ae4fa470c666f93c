// ----------------------------------------------------------------------
// verilog.hpp: structural Verilog reader
// ----------------------------------------------------------------------
#pragma once

#include <map>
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

struct VerilogInstance {
  std::string name;
  std::string cell;
  std::vector<std::pair<std::string, std::string>> connections;  // pin, net ("" when left open)
  int line = 0;
};

struct VerilogModule {
  std::string path;
  std::string name;
  std::vector<VerilogPort> ports;
  std::vector<std::string> wires;
  std::vector<VerilogInstance> instances;
  std::map<std::string, std::vector<std::string>> aliases;  // representative net, every name merged by assign
};

// Reads one module of structural Verilog as Yosys and OpenROAD write it:
// port list, input/output/inout and wire declarations (scalar), cell
// instances with named connections, comments and escaped identifiers.
// Throws NetlistError naming the file and line on anything else, a net that
// is never declared, or a second module.
VerilogModule read_verilog(const std::string& path);

}  // namespace olct
