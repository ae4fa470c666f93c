// ----------------------------------------------------------------------
// net_builder.hpp: SPEF nets built in code for the tests
// ----------------------------------------------------------------------
#pragma once

#include <string>

#include "spef/spef.hpp"

namespace olct::test {

// Pins, capacitors and resistors in call order, each on a line of its own;
// the declared total follows the capacitors
class NetBuilder {
 public:
  explicit NetBuilder(const std::string& name) {
    net_.name = name;
    net_.line = ++line_;
  }

  NetBuilder& pin(const std::string& name, char direction) {
    SpefConnection connection;
    connection.kind = SpefConnection::Kind::pin;
    connection.name = name;
    connection.instance = name.substr(0, name.find(':'));
    connection.pin = name.substr(name.find(':') + 1);
    connection.direction = direction;
    connection.line = ++line_;
    net_.connections.push_back(connection);
    return *this;
  }

  NetBuilder& port(const std::string& name, char direction) {
    SpefConnection connection;
    connection.kind = SpefConnection::Kind::port;
    connection.name = name;
    connection.pin = name;
    connection.direction = direction;
    connection.line = ++line_;
    net_.connections.push_back(connection);
    return *this;
  }

  NetBuilder& cap(const std::string& node, double farads, const std::string& other = "") {
    SpefCapacitor capacitor;
    capacitor.id = std::to_string(net_.capacitors.size() + 1);
    capacitor.node1 = node;
    capacitor.node2 = other;
    capacitor.farads = farads;
    capacitor.line = ++line_;
    net_.capacitors.push_back(capacitor);
    net_.total_farads += farads;
    return *this;
  }

  NetBuilder& res(const std::string& node1, const std::string& node2, double ohms) {
    net_.resistors.push_back({std::to_string(net_.resistors.size() + 1), node1, node2, ohms, ++line_});
    return *this;
  }

  NetBuilder& res(const std::string& id, const std::string& node1, const std::string& node2, double ohms) {
    net_.resistors.push_back({id, node1, node2, ohms, ++line_});
    return *this;
  }

  SpefNet net() const { return net_; }

  // Declared total equal to the sum of the capacitors
  SpefNet close() {
    net_.total_farads = 0;
    for (const SpefCapacitor& capacitor : net_.capacitors) net_.total_farads += capacitor.farads;
    return net_;
  }

 private:
  static inline int line_ = 0;
  SpefNet net_;
};

}  // namespace olct::test
