// ----------------------------------------------------------------------
// generate.cpp: clock tree case generator
// ----------------------------------------------------------------------
#include "treegen/generate.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <deque>
#include <filesystem>
#include <fstream>
#include <map>
#include <random>
#include <stdexcept>
#include <tuple>

namespace olct {

namespace fs = std::filesystem;

const std::vector<TreeKind>& tree_kinds() {
  static const std::vector<TreeKind> kinds = {
      {"h16",           1601, "unbalanced H-tree, clkbuf_8 root, four clkbuf_2 leaves, 16 sinks"},
      {"long_branch",   620,  "clkbuf_8 root, two clkbuf_2 leaves, one 620 um met2 branch, 8 sinks"},
      {"mixed_leaves",  2204, "clkbuf_8 root, two clkbuf_2 and two clkinv_4 leaves, 16 sinks"},
      {"vias",          4505, "root net through every cut to met5, buf_4 and clkbuf_2 leaves, 12 sinks"},
      {"inverted_root", 1207, "unbalanced H-tree, clkinv_4 root, four clkbuf_2 leaves, 10 sinks, two alone"},
  };
  return kinds;
}

namespace {

// ----------------------------------------------------------------------
// Layer stack and wire rules
// ----------------------------------------------------------------------

// cuts[k] joins metals[k] and metals[k + 1]
const std::vector<std::string> metals = {"li1", "met1", "met2", "met3", "met4", "met5"};
const std::vector<std::string> cuts = {"mcon", "via", "via2", "via3", "via4"};

enum Metal { li1, met1, met2, met3, met4, met5 };

constexpr double max_segment_um  = 25.0;
constexpr double coupling_share  = 0.2;
constexpr double side_by_side_um = 2.0;

// mt19937 output is fixed by the standard; the mapping to [low, high) is
// done here because the library distributions differ between vendors
class Random {
 public:
  explicit Random(unsigned seed) : engine_(seed) {}
  double uniform(double low, double high) { return low + (high - low) * (double(engine_()) / 4294967296.0); }

 private:
  std::mt19937 engine_;
};

// ----------------------------------------------------------------------
// Cells and instances
// ----------------------------------------------------------------------

struct CellShape {
  std::string name;       // without the kit prefix
  bool sink = false;
  std::string input;
  std::string output;
  double input_dx, input_dy;
  double output_dx, output_dy;
};

const CellShape& shape_of(const std::string& name) {
  static const std::vector<CellShape> shapes = {
      {"clkbuf_2", false, "A",   "X", 0.46, 1.19, 2.30, 1.19},
      {"clkbuf_8", false, "A",   "X", 0.46, 1.19, 5.98, 1.19},
      {"clkinv_4", false, "A",   "Y", 0.46, 1.19, 3.22, 1.19},
      {"buf_4",    false, "A",   "X", 0.46, 1.19, 3.68, 1.19},
      {"dfxtp_1",  true,  "CLK", "Q", 0.46, 1.19, 8.74, 1.19},
  };
  for (const auto& shape : shapes)
    if (shape.name == name) return shape;
  throw std::logic_error("no cell shape " + name);
}

struct Instance {
  std::string name;
  std::string cell;
  double x = 0, y = 0;
  std::string input_net;
  std::string output_net;   // empty for a sink, whose Q is left open
};

struct Point {
  double x = 0, y = 0;
};

// ----------------------------------------------------------------------
// Parasitic nets
// ----------------------------------------------------------------------

struct Node {
  enum class Kind { port, pin, internal } kind = Kind::internal;
  std::string instance;   // pin only
  std::string pin;        // pin or port name
  int index = 0;          // internal only
  Point at;
  int metal = li1;
  double ground_farads = 0;
};

struct Resistor {
  std::size_t node1 = 0, node2 = 0;
  std::string layer;
  bool cut = false;
  double width_um = 0, length_um = 0;
  double ohms = 0;
  double farads = 0;      // wire segment only
};

struct Connection {
  std::size_t node = 0;
  char direction = 'I';
};

struct Net {
  std::string name;
  std::vector<Node> nodes;
  std::vector<Resistor> resistors;
  std::vector<Connection> connections;
  int internal_count = 0;
};

struct Coupling {
  std::size_t net1, node1;
  std::size_t net2, node2;
  double farads = 0;
};

// Deques, because the builders hold references to nets and instances
// while more are added
struct Design {
  std::string name;
  std::deque<Instance> instances;
  std::deque<Net> nets;
  std::vector<Coupling> couplings;
};

std::string node_name(const Net& net, const Node& node) {
  switch (node.kind) {
    case Node::Kind::port: return node.pin;
    case Node::Kind::pin: return node.instance + ":" + node.pin;
    default: return fmt::format("{}:{}", net.name, node.index);
  }
}

// ----------------------------------------------------------------------
// Routing on the nominal layers
// ----------------------------------------------------------------------

class Router {
 public:
  Router(Design& design, const TechBands& nominal) : design_(design), nominal_(nominal) {}

  Instance& place(const std::string& name, const std::string& cell, Point origin, const std::string& input_net,
                  const std::string& output_net = "") {
    design_.instances.push_back({name, cell, origin.x, origin.y, input_net, output_net});
    return design_.instances.back();
  }

  // Instance placed so that its input pin lands on the given point
  Instance& place_input_at(const std::string& name, const std::string& cell, Point pin,
                           const std::string& input_net, const std::string& output_net = "") {
    const CellShape& shape = shape_of(cell);
    return place(name, cell, {pin.x - shape.input_dx, pin.y - shape.input_dy}, input_net, output_net);
  }

  Net& net(const std::string& name) {
    for (auto& net : design_.nets)
      if (net.name == name) return net;
    design_.nets.push_back({name, {}, {}, {}, 0});
    return design_.nets.back();
  }

  std::size_t port(Net& net, const std::string& name, Point at, int metal) {
    Node node;
    node.kind = Node::Kind::port;
    node.pin = name;
    node.at = at;
    node.metal = metal;
    net.nodes.push_back(node);
    net.connections.push_back({net.nodes.size() - 1, 'I'});
    return net.nodes.size() - 1;
  }

  // The li1 node of an instance pin, added to the net's connections
  std::size_t pin(Net& net, const Instance& instance, bool output) {
    const CellShape& shape = shape_of(instance.cell);
    Node node;
    node.kind = Node::Kind::pin;
    node.instance = instance.name;
    node.pin = output ? shape.output : shape.input;
    node.at = output ? Point{instance.x + shape.output_dx, instance.y + shape.output_dy}
                     : Point{instance.x + shape.input_dx, instance.y + shape.input_dy};
    node.metal = li1;
    net.nodes.push_back(node);
    net.connections.push_back({net.nodes.size() - 1, output ? 'O' : 'I'});
    return net.nodes.size() - 1;
  }

  // One via per cut from the node's metal to the given metal
  std::size_t climb(Net& net, std::size_t from, int metal) {
    while (net.nodes[from].metal != metal) {
      int step = metal > net.nodes[from].metal ? 1 : -1;
      int next = net.nodes[from].metal + step;
      std::size_t to = internal(net, net.nodes[from].at, next);
      add_cut(net, from, to, cuts[std::min(next, net.nodes[from].metal)]);
      from = to;
    }
    return from;
  }

  // Down through every cut into a pin's li1 node
  void land(Net& net, std::size_t from, std::size_t pin_node) {
    from = climb(net, from, met1);
    add_cut(net, from, pin_node, "mcon");
  }

  // Straight run on the node's metal, split into equal segments of at most 25 um
  std::size_t run(Net& net, std::size_t from, Point to, double width_um = 0) {
    Point start = net.nodes[from].at;
    double length = std::fabs(to.x - start.x) + std::fabs(to.y - start.y);
    if (std::fabs(to.x - start.x) > 1e-9 && std::fabs(to.y - start.y) > 1e-9)
      throw std::logic_error(fmt::format("run on {} is not straight", net.name));
    if (length < 1e-9) return from;
    int metal = net.nodes[from].metal;
    const LayerBand& band = layer(metals[metal]);
    if (width_um <= 0) width_um = band.min_width_um;
    int pieces = int(std::ceil(length / max_segment_um - 1e-9));
    for (int k = 1; k <= pieces; ++k) {
      double share = double(k) / pieces;
      Point at{start.x + (to.x - start.x) * share, start.y + (to.y - start.y) * share};
      std::size_t next = internal(net, at, metal);
      Resistor wire;
      wire.node1 = from;
      wire.node2 = next;
      wire.layer = band.name;
      wire.width_um = width_um;
      wire.length_um = length / pieces;
      wire.ohms = band.sheet_ohms_min * wire.length_um / width_um;
      wire.farads = wire.length_um * (band.area_farads_per_um2_min * width_um + 2 * band.edge_farads_per_um_min);
      net.nodes[from].ground_farads += wire.farads / 2;
      net.nodes[next].ground_farads += wire.farads / 2;
      net.resistors.push_back(wire);
      from = next;
    }
    return from;
  }

  // Horizontal on one metal, then vertical on another
  std::size_t route(Net& net, std::size_t from, Point to, int horizontal, int vertical) {
    from = climb(net, from, horizontal);
    from = run(net, from, {to.x, net.nodes[from].at.y});
    from = climb(net, from, vertical);
    return run(net, from, to);
  }

 private:
  const LayerBand& layer(const std::string& name) const {
    const LayerBand* band = nominal_.find(name);
    if (!band) throw std::runtime_error(fmt::format("{}: no layer {} in the technology LEF", nominal_.min_path, name));
    return *band;
  }

  std::size_t internal(Net& net, Point at, int metal) {
    Node node;
    node.index = ++net.internal_count;
    node.at = at;
    node.metal = metal;
    net.nodes.push_back(node);
    return net.nodes.size() - 1;
  }

  void add_cut(Net& net, std::size_t from, std::size_t to, const std::string& cut) {
    const LayerBand& band = layer(cut);
    if (band.min_width_um <= 0 || band.cut_ohms_min <= 0)
      throw std::runtime_error(fmt::format("{}: cut layer {} lacks WIDTH or RESISTANCE", nominal_.min_path, cut));
    Resistor via;
    via.node1 = from;
    via.node2 = to;
    via.layer = cut;
    via.cut = true;
    via.width_um = band.min_width_um;
    via.ohms = band.cut_ohms_min;
    net.resistors.push_back(via);
  }

  Design& design_;
  const TechBands& nominal_;
};

// ----------------------------------------------------------------------
// Tree shapes
// ----------------------------------------------------------------------

// Port clk enters on met3 from the left edge and drops onto the root
// input. It runs 1.5 um above the root net's met3 bar, so the two couple.
void port_net(Router& router, const Instance& root) {
  Net& net = router.net("clk");
  const CellShape& shape = shape_of(root.cell);
  Point target{root.x + shape.input_dx, root.y + shape.input_dy};
  std::size_t node = router.port(net, "clk", {0, target.y + 1.5}, met3);
  std::size_t pin = router.pin(net, root, false);
  node = router.run(net, node, {target.x, target.y + 1.5});
  node = router.climb(net, node, met2);
  node = router.run(net, node, target);
  router.land(net, node, pin);
}

struct HShape {
  double left = 0, right = 0;        // bar lengths from the tap
  double up[2] = {0, 0};             // arm lengths at the left and right ends
  double down[2] = {0, 0};
};

// Arm ends in the order left up, left down, right up, right down
std::vector<Point> h_ends(Point tap, const HShape& shape) {
  return {{tap.x - shape.left, tap.y + shape.up[0]},
          {tap.x - shape.left, tap.y - shape.down[0]},
          {tap.x + shape.right, tap.y + shape.up[1]},
          {tap.x + shape.right, tap.y - shape.down[1]}};
}

// H from a driver's output pin: bar on one metal, arms on the next, each
// arm end landing on a load pin
void h_net(Router& router, Net& net, std::size_t driver_pin, const HShape& shape, int bar,
           const std::vector<std::size_t>& load_pins) {
  std::size_t tap = router.climb(net, driver_pin, bar);
  Point center = net.nodes[tap].at;
  std::vector<Point> ends = h_ends(center, shape);
  for (int side = 0; side < 2; ++side) {
    double x = side == 0 ? center.x - shape.left : center.x + shape.right;
    std::size_t end = router.run(net, tap, {x, center.y});
    std::size_t arm = router.climb(net, end, bar + 1);
    for (int half = 0; half < 2; ++half) {
      std::size_t tip = router.run(net, arm, ends[2 * side + half]);
      router.land(net, tip, load_pins[2 * side + half]);
    }
  }
}

// Comb under a driver: met2 drop from a met2 node to a met1 trunk, then a
// met2 drop from the trunk to every sink pin
void comb_net(Router& router, Net& net, std::size_t start, double trunk_y, std::vector<std::size_t> sink_pins) {
  start = router.climb(net, start, met2);
  Point origin = net.nodes[start].at;
  std::size_t tap = router.run(net, start, {origin.x, trunk_y});
  tap = router.climb(net, tap, met1);

  std::sort(sink_pins.begin(), sink_pins.end(),
            [&](std::size_t a, std::size_t b) { return net.nodes[a].at.x < net.nodes[b].at.x; });
  std::vector<std::size_t> left, right;
  for (std::size_t pin : sink_pins) (net.nodes[pin].at.x < origin.x ? left : right).push_back(pin);
  std::reverse(left.begin(), left.end());

  for (const auto* side : {&left, &right}) {
    std::size_t trunk = tap;
    for (std::size_t pin : *side) {
      Point target = net.nodes[pin].at;
      trunk = router.run(net, trunk, {target.x, trunk_y});
      std::size_t drop = router.climb(net, trunk, met2);
      drop = router.run(net, drop, target);
      router.land(net, drop, pin);
    }
  }
}

// Sinks on a row, CLK pins spaced by pitch starting at x
std::vector<std::size_t> sink_row(Router& router, Net& net, int& count, Point first, double pitch, int sinks) {
  std::vector<std::size_t> pins;
  for (int k = 0; k < sinks; ++k) {
    Instance& sink = router.place_input_at(fmt::format("ff{}", count++), "dfxtp_1",
                                           {first.x + k * pitch, first.y}, net.name);
    pins.push_back(router.pin(net, sink, false));
  }
  return pins;
}

// ----------------------------------------------------------------------
// The cases
// ----------------------------------------------------------------------

// Root H on met3 and met4 with a leaf input at every arm end; the tap is
// off centre and every arm differs
std::vector<Instance> root_h(Router& router, Random& random, const std::string& root_cell,
                             const std::vector<std::string>& cells, bool mixed) {
  Instance root = router.place("root", root_cell, {300, 300}, "clk", "n_root");
  port_net(router, root);

  Net& root_net = router.net("n_root");
  std::size_t root_pin = router.pin(root_net, root, true);
  Point tap = root_net.nodes[root_pin].at;
  HShape shape;
  double offset = mixed ? random.uniform(-5, 5) : random.uniform(15, 35);
  double spread = mixed ? 5 : 30;
  shape.left = 100 + offset;
  shape.right = 100 - offset;
  for (int side = 0; side < 2; ++side) {
    shape.up[side] = 100 + random.uniform(-spread, spread);
    shape.down[side] = 100 + random.uniform(-spread, spread);
  }
  std::vector<Point> leaf_points = h_ends(tap, shape);

  std::vector<Instance> leaves;
  std::vector<std::size_t> leaf_pins;
  for (int k = 0; k < 4; ++k) {
    std::string name = fmt::format("leaf{}", k);
    leaves.push_back(router.place_input_at(name, cells[k], leaf_points[k], "n_root", "n_" + name));
    leaf_pins.push_back(router.pin(root_net, leaves.back(), false));
  }
  h_net(router, root_net, root_pin, shape, met3, leaf_pins);
  return leaves;
}

// Leaf H on met1 and met2 with a sink at every arm end
void leaf_h(Router& router, Net& net, std::size_t driver, int& count, double width, double height) {
  HShape shape;
  shape.left = shape.right = width;
  for (int side = 0; side < 2; ++side) shape.up[side] = shape.down[side] = height;
  std::vector<std::size_t> sinks;
  for (const Point& end : h_ends(net.nodes[driver].at, shape)) {
    Instance& sink = router.place_input_at(fmt::format("ff{}", count++), "dfxtp_1", end, net.name);
    sinks.push_back(router.pin(net, sink, false));
  }
  h_net(router, net, driver, shape, met1, sinks);
}

// One sink whose CLK pin sits right and below the driver pin, reached on
// met1 then met2
void lone_sink(Router& router, Net& net, std::size_t driver, int& count, double right_um, double down_um) {
  Point at = net.nodes[driver].at;
  Point target{at.x + right_um, at.y - down_um};
  Instance& sink = router.place_input_at(fmt::format("ff{}", count++), "dfxtp_1", target, net.name);
  std::size_t pin = router.pin(net, sink, false);
  router.land(net, router.route(net, driver, target, met1, met2), pin);
}

void build_h16(Router& router, Random& random, bool mixed) {
  std::vector<std::string> cells(4, "clkbuf_2");
  if (mixed) cells[1] = cells[2] = "clkinv_4";
  std::vector<Instance> leaves = root_h(router, random, "clkbuf_8", cells, mixed);

  // Leaf H, one size a leaf
  int count = 0;
  for (const Instance& leaf : leaves) {
    Net& net = router.net(leaf.output_net);
    std::size_t driver = router.pin(net, leaf, true);
    double width = mixed ? random.uniform(30, 40) : random.uniform(20, 60);
    double height = mixed ? random.uniform(30, 40) : random.uniform(20, 55);
    leaf_h(router, net, driver, count, width, height);
  }
}

// The h16 root H under a clkinv_4. leaf1 drives one sink beside it, and
// leaf3 one sink at the end of a 280 to 300 um stub, more wire than an H
// leaf can carry (240 um at most). The earliest and latest sinks then stand
// clear of the rest, so accuracy_skew compares both names.
void build_inverted_root(Router& router, Random& random) {
  std::vector<Instance> leaves = root_h(router, random, "clkinv_4", std::vector<std::string>(4, "clkbuf_2"), false);

  int count = 0;
  for (int k = 0; k < 4; ++k) {
    Net& net = router.net(leaves[k].output_net);
    std::size_t driver = router.pin(net, leaves[k], true);
    if (k == 1) {
      lone_sink(router, net, driver, count, 5, 5);
    } else if (k == 3) {
      double stub = random.uniform(280, 300);
      lone_sink(router, net, driver, count, stub / 2, stub / 2);
    } else {
      double width = random.uniform(20, 40);
      double height = random.uniform(20, 40);
      leaf_h(router, net, driver, count, width, height);
    }
  }
}

void build_long_branch(Router& router, Random& random) {
  Instance root = router.place("root", "clkbuf_8", {200, 400}, "clk", "n_root");
  port_net(router, root);

  // Root bar on met3 with a leaf at each end
  Net& root_net = router.net("n_root");
  std::size_t root_pin = router.pin(root_net, root, true);
  Point tap = root_net.nodes[root_pin].at;
  double ends[2] = {tap.x - random.uniform(80, 90), tap.x + random.uniform(80, 90)};
  std::vector<Instance> leaves;
  std::size_t bar = router.climb(root_net, root_pin, met3);
  for (int k = 0; k < 2; ++k) {
    std::string name = fmt::format("leaf{}", k);
    leaves.push_back(router.place_input_at(name, "clkbuf_2", {ends[k], tap.y}, "n_root", "n_" + name));
    std::size_t pin = router.pin(root_net, leaves.back(), false);
    router.land(root_net, router.run(root_net, bar, {ends[k], tap.y}), pin);
  }

  // leaf0: four sinks on a comb below
  int count = 0;
  Net& near_net = router.net("n_leaf0");
  std::size_t near_driver = router.pin(near_net, leaves[0], true);
  Point near_at = near_net.nodes[near_driver].at;
  auto near_sinks = sink_row(router, near_net, count, {near_at.x - 22.5, near_at.y - 18}, 15, 4);
  comb_net(router, near_net, near_driver, near_at.y - 15, near_sinks);

  // leaf1: three sinks on a short comb and one at the end of 620 um of met2
  Net& far_net = router.net("n_leaf1");
  std::size_t far_driver = router.pin(far_net, leaves[1], true);
  Point far_at = far_net.nodes[far_driver].at;
  std::size_t stem = router.climb(far_net, far_driver, met2);
  auto short_sinks = sink_row(router, far_net, count, {far_at.x - 15, far_at.y - 10}, 10, 3);
  Instance& far_sink = router.place_input_at(fmt::format("ff{}", count++), "dfxtp_1", {far_at.x, far_at.y + 620},
                                             far_net.name);
  std::size_t far_pin = router.pin(far_net, far_sink, false);
  router.land(far_net, router.run(far_net, stem, {far_at.x, far_at.y + 620}), far_pin);
  comb_net(router, far_net, stem, far_at.y - 7, short_sinks);
}

void build_vias(Router& router, Random& random) {
  Instance root = router.place("root", "clkbuf_8", {200, 300}, "clk", "n_root");
  port_net(router, root);

  // Root net: 10 um of met1, up every cut to a met5 trunk
  Net& root_net = router.net("n_root");
  std::size_t root_pin = router.pin(root_net, root, true);
  Point pin_at = root_net.nodes[root_pin].at;
  std::size_t node = router.climb(root_net, root_pin, met1);
  node = router.run(root_net, node, {pin_at.x + 10, pin_at.y});
  std::size_t trunk = router.climb(root_net, node, met5);
  Point trunk_at = root_net.nodes[trunk].at;

  // Each trunk end drops to a wide met3 bar, whose ends drop through
  // via2, via and mcon onto a leaf
  const char* cells[4] = {"clkbuf_2", "buf_4", "clkbuf_2", "buf_4"};
  std::vector<Instance> leaves;
  for (int side = 0; side < 2; ++side) {
    double reach = random.uniform(110, 130);
    double x = side == 0 ? trunk_at.x - reach : trunk_at.x + reach;
    std::size_t end = router.run(root_net, trunk, {x, trunk_at.y}, 1.6);
    std::size_t bar = router.climb(root_net, end, met3);
    for (int half = 0; half < 2; ++half) {
      int k = 2 * side + half;
      double bar_x = x + (half == 0 ? -1 : 1) * random.uniform(25, 35);
      std::size_t bar_end = router.run(root_net, bar, {bar_x, trunk_at.y}, 1.2);
      std::size_t drop = router.climb(root_net, bar_end, met2);
      double leaf_y = trunk_at.y + (half == 0 ? 30 : -30);
      drop = router.run(root_net, drop, {bar_x, leaf_y});
      drop = router.climb(root_net, drop, met1);
      std::string name = fmt::format("leaf{}", k);
      leaves.push_back(router.place_input_at(name, cells[k], {bar_x + 4, leaf_y}, "n_root", "n_" + name));
      std::size_t pin = router.pin(root_net, leaves.back(), false);
      router.land(root_net, router.run(root_net, drop, {bar_x + 4, leaf_y}), pin);
    }
  }

  // Three sinks on a comb under every leaf
  int count = 0;
  for (const Instance& leaf : leaves) {
    Net& net = router.net(leaf.output_net);
    std::size_t driver = router.pin(net, leaf, true);
    Point at = net.nodes[driver].at;
    double pitch = random.uniform(10, 14);
    auto sinks = sink_row(router, net, count, {at.x - 1.5 * pitch, at.y - 16}, pitch, 3);
    comb_net(router, net, driver, at.y - 12, sinks);
  }
}

// ----------------------------------------------------------------------
// Coupling of parallel runs
// ----------------------------------------------------------------------

struct Run {
  bool horizontal = false;
  double across = 0;        // y of a horizontal segment, x of a vertical one
  double low = 0, high = 0; // extent along the segment
};

Run run_of(const Net& net, const Resistor& wire) {
  Point a = net.nodes[wire.node1].at, b = net.nodes[wire.node2].at;
  Run run;
  run.horizontal = std::fabs(a.y - b.y) < 1e-9;
  run.across = run.horizontal ? a.y : a.x;
  run.low = run.horizontal ? std::min(a.x, b.x) : std::min(a.y, b.y);
  run.high = run.horizontal ? std::max(a.x, b.x) : std::max(a.y, b.y);
  return run;
}

std::size_t nearer_end(const Net& net, const Resistor& wire, const Run& run, double along) {
  Point a = net.nodes[wire.node1].at;
  double first = run.horizontal ? a.x : a.y;
  double second = first == run.low ? run.high : run.low;
  return std::fabs(first - along) <= std::fabs(second - along) ? wire.node1 : wire.node2;
}

// Every wire segment that runs beside another net's segment on the same
// metal, within 2 um and over half its length, gives 20 % of the smaller
// segment capacitance to a coupling capacitor. The share is taken from
// the ground capacitance of both end nodes, so each net keeps its total.
void couple_parallel_runs(Design& design) {
  std::map<std::tuple<std::size_t, std::size_t, std::size_t, std::size_t>, double> found;
  for (std::size_t i = 0; i < design.nets.size(); ++i)
    for (std::size_t j = i + 1; j < design.nets.size(); ++j) {
      Net& first = design.nets[i];
      Net& second = design.nets[j];
      for (const Resistor& a : first.resistors) {
        if (a.cut) continue;
        Run run_a = run_of(first, a);
        const Resistor* best = nullptr;
        double best_overlap = 0;
        Run best_run;
        for (const Resistor& b : second.resistors) {
          if (b.cut || b.layer != a.layer) continue;
          Run run_b = run_of(second, b);
          if (run_b.horizontal != run_a.horizontal || std::fabs(run_b.across - run_a.across) > side_by_side_um)
            continue;
          double overlap = std::min(run_a.high, run_b.high) - std::max(run_a.low, run_b.low);
          if (overlap > best_overlap) {
            best = &b;
            best_overlap = overlap;
            best_run = run_b;
          }
        }
        if (!best || best_overlap < 0.5 * std::min(a.length_um, best->length_um)) continue;
        double along = (std::max(run_a.low, best_run.low) + std::min(run_a.high, best_run.high)) / 2;
        std::size_t node_a = nearer_end(first, a, run_a, along);
        std::size_t node_b = nearer_end(second, *best, best_run, along);
        double farads = coupling_share * std::min(a.farads, best->farads);
        first.nodes[node_a].ground_farads -= farads;
        second.nodes[node_b].ground_farads -= farads;
        if (first.nodes[node_a].ground_farads <= 0 || second.nodes[node_b].ground_farads <= 0)
          throw std::logic_error(fmt::format("coupling leaves no ground capacitance on {}", first.name));
        found[{i, node_a, j, node_b}] += farads;
      }
    }
  for (const auto& [key, farads] : found)
    design.couplings.push_back({std::get<0>(key), std::get<1>(key), std::get<2>(key), std::get<3>(key), farads});
}

// ----------------------------------------------------------------------
// Writers
// ----------------------------------------------------------------------

// Fixed notation with six significant digits, so no exponent reaches the files
std::string significant(double value) {
  if (value == 0) return "0";
  int exponent = int(std::floor(std::log10(std::fabs(value))));
  return fmt::format("{:.{}f}", value, std::max(0, 5 - exponent));
}

std::string banner(const std::string& lead, const std::string& command) {
  return fmt::format("{} Generated by olclocktree; do not edit. Written by: {}\n", lead, command);
}

std::string kit_cell(const std::string& cell, const std::string& kit) {
  return (shape_of(cell).sink ? "sky130_fd_sc_hd__" : "sky130_fd_sc_" + kit + "__") + cell;
}

std::string verilog_text(const Design& design, const std::string& kit, const std::string& command) {
  std::string text = banner("//", command) + "\n";
  text += fmt::format("module {}(clk, d);\n  input clk;\n  wire clk;\n  input d;\n  wire d;\n", design.name);
  for (const Net& net : design.nets)
    if (net.name != "clk") text += fmt::format("  wire {};\n", net.name);
  for (const Instance& instance : design.instances) {
    const CellShape& shape = shape_of(instance.cell);
    text += fmt::format("  {} {} (\n", kit_cell(instance.cell, kit), instance.name);
    if (shape.sink)
      text += fmt::format("    .{}({}),\n    .D(d),\n    .{}()\n", shape.input, instance.input_net, shape.output);
    else
      text += fmt::format("    .{}({}),\n    .{}({})\n", shape.input, instance.input_net, shape.output,
                          instance.output_net);
    text += "  );\n";
  }
  return text + "endmodule\n";
}

struct NameMap {
  std::map<std::string, int> nets;
  std::map<std::string, int> instances;

  std::string node(const Net& net, const Node& node) const {
    switch (node.kind) {
      case Node::Kind::port: return node.pin;
      case Node::Kind::pin: return fmt::format("*{}:{}", instances.at(node.instance), node.pin);
      default: return fmt::format("*{}:{}", nets.at(net.name), node.index);
    }
  }
};

// OpenSTA needs every header line. *DATE carries the constant that
// OpenRCX writes, so that a regenerated case is unchanged.
std::string spef_text(const Design& design, const std::string& command) {
  std::string text = banner("//", command);
  text += fmt::format(
      "*SPEF \"ieee 1481-1999\"\n*DESIGN \"{}\"\n*DATE \"11:11:11 Fri 11 11, 1111\"\n"
      "*VENDOR \"olclocktree\"\n*PROGRAM \"olclocktree gen-tree\"\n*VERSION \"\"\n"
      "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER []\n"
      "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n*NAME_MAP\n\n",
      design.name);
  NameMap names;
  int next = 0;
  for (const Net& net : design.nets) {
    names.nets[net.name] = ++next;
    text += fmt::format("*{} {}\n", next, net.name);
  }
  for (const Instance& instance : design.instances) {
    names.instances[instance.name] = ++next;
    text += fmt::format("*{} {}\n", next, instance.name);
  }
  text += "\n*PORTS\n\nclk I\n";

  for (std::size_t index = 0; index < design.nets.size(); ++index) {
    const Net& net = design.nets[index];

    // Capacitors, ground then coupling with this net's node first
    std::vector<std::string> capacitors;
    double total = 0;
    auto add = [&](const std::string& nodes, double farads) {
      std::string value = significant(farads * 1e12);
      total += std::stod(value);
      capacitors.push_back(fmt::format("{} {} {}", capacitors.size() + 1, nodes, value));
    };
    for (const Node& node : net.nodes)
      if (node.ground_farads > 0) add(names.node(net, node), node.ground_farads);
    for (const Coupling& coupling : design.couplings) {
      if (coupling.net1 != index && coupling.net2 != index) continue;
      bool own_first = coupling.net1 == index;
      const Net& own = design.nets[own_first ? coupling.net1 : coupling.net2];
      const Net& other = design.nets[own_first ? coupling.net2 : coupling.net1];
      std::size_t own_node = own_first ? coupling.node1 : coupling.node2;
      std::size_t other_node = own_first ? coupling.node2 : coupling.node1;
      add(names.node(own, own.nodes[own_node]) + " " + names.node(other, other.nodes[other_node]), coupling.farads);
    }

    text += fmt::format("\n*D_NET *{} {}\n\n*CONN\n", names.nets.at(net.name), significant(total));
    for (const Connection& connection : net.connections) {
      const Node& node = net.nodes[connection.node];
      text += fmt::format("{} {} {} *C {:.3f} {:.3f}\n", node.kind == Node::Kind::port ? "*P" : "*I",
                          names.node(net, node), connection.direction, node.at.x, node.at.y);
    }
    for (const Node& node : net.nodes)
      if (node.kind == Node::Kind::internal)
        text += fmt::format("*N {} *C {:.3f} {:.3f}\n", names.node(net, node), node.at.x, node.at.y);

    text += "\n*CAP\n";
    for (const std::string& line : capacitors) text += line + "\n";

    text += "\n*RES\n";
    for (std::size_t k = 0; k < net.resistors.size(); ++k) {
      const Resistor& resistor = net.resistors[k];
      text += fmt::format("{} {} {} {}\n", k + 1, names.node(net, net.nodes[resistor.node1]),
                          names.node(net, net.nodes[resistor.node2]), significant(resistor.ohms));
    }
    text += "*END\n";
  }
  return text;
}

std::string route_text(const Design& design, const std::string& command) {
  std::vector<std::vector<std::string>> rows = {{"# net", "resistor", "node1", "node2", "layer", "width_um", "length_um"}};
  for (const Net& net : design.nets)
    for (std::size_t k = 0; k < net.resistors.size(); ++k) {
      const Resistor& resistor = net.resistors[k];
      rows.push_back({net.name, std::to_string(k + 1), node_name(net, net.nodes[resistor.node1]),
                      node_name(net, net.nodes[resistor.node2]), resistor.layer,
                      fmt::format("{:.3f}", resistor.width_um), fmt::format("{:.4f}", resistor.length_um)});
    }
  std::vector<std::size_t> widths(rows[0].size(), 0);
  for (const auto& row : rows)
    for (std::size_t column = 0; column < row.size(); ++column) widths[column] = std::max(widths[column], row[column].size());

  std::string text = banner("#", command);
  for (const auto& row : rows) {
    std::string line;
    for (std::size_t column = 0; column < row.size(); ++column)
      line += column + 1 < row.size() ? fmt::format("{:<{}}  ", row[column], widths[column]) : row[column];
    text += line + "\n";
  }
  return text;
}

std::string clock_text(const std::string& command) {
  return banner("#", command) +
         "root_port    = \"clk\"\n"
         "root_slew_ns = 0.2\n"
         "period_ns    = 20.0\n"
         "duty         = 0.5\n"
         "logic_max_ns = 12.0\n"
         "logic_min_ns = 0.4\n"
         "data_slew_ns = 0.3\n"
         "q_load_ff    = 5.0\n";
}

void write_file(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  out.close();
  if (!out) throw std::runtime_error(fmt::format("{}: cannot write", path.string()));
}

}  // namespace

// ----------------------------------------------------------------------
// Case folder
// ----------------------------------------------------------------------

void generate_tree_case(const std::string& kind, unsigned seed, const TechBands& nominal,
                        const std::string& out_folder, const std::string& command) {
  auto known = std::find_if(tree_kinds().begin(), tree_kinds().end(),
                            [&](const TreeKind& entry) { return entry.name == kind; });
  if (known == tree_kinds().end()) {
    std::string names;
    for (const auto& entry : tree_kinds()) names += " " + entry.name;
    throw std::runtime_error(fmt::format("unknown tree kind '{}' (known:{})", kind, names));
  }

  Design design;
  design.name = "tree_" + kind;
  Random random(seed);
  Router router(design, nominal);
  if (kind == "h16") build_h16(router, random, false);
  else if (kind == "mixed_leaves") build_h16(router, random, true);
  else if (kind == "inverted_root") build_inverted_root(router, random);
  else if (kind == "long_branch") build_long_branch(router, random);
  else build_vias(router, random);
  couple_parallel_runs(design);

  std::error_code error;
  fs::create_directories(out_folder, error);
  if (error || !fs::is_directory(out_folder))
    throw std::runtime_error(fmt::format("{}: cannot create the case folder", out_folder));
  fs::path folder(out_folder);
  write_file(folder / "tree.spef", spef_text(design, command));
  write_file(folder / "tree.route", route_text(design, command));
  write_file(folder / "tree_hdll.v", verilog_text(design, "hdll", command));
  write_file(folder / "tree_hd.v", verilog_text(design, "hd", command));
  write_file(folder / "clock.toml", clock_text(command));
}

}  // namespace olct
