// ----------------------------------------------------------------------
// main.cpp: the olclocktree command
// ----------------------------------------------------------------------
#include <fmt/format.h>

#include <CLI/CLI.hpp>
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>
#include <set>

#include "char/driver.hpp"
#include "char/flipflop.hpp"
#include "char/library.hpp"
#include "dcalc/stage.hpp"
#include "liberty/corner.hpp"
#include "liberty/writer.hpp"
#include "netlist/case.hpp"
#include "netlist/case_tree.hpp"
#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "parasitics/net_match.hpp"
#include "parasitics/rc_check.hpp"
#include "report/skew_report.hpp"
#include "spef/spef.hpp"
#include "spice/pool.hpp"
#include "timing/propagate.hpp"
#include "treegen/generate.hpp"
#include "util/paths.hpp"

namespace fs = std::filesystem;
using namespace olct;

namespace {

Corner corner_of(const std::map<std::string, KitSpec>& kits) {
  auto hd = kits.find("hd"), hdll = kits.find("hdll");
  if (hd == kits.end() || hdll == kits.end()) throw std::runtime_error("the cell list needs both kits, hd and hdll");
  return select_corner(hd->second.liberty, hdll->second.liberty);
}

const KitSpec& kit_of(const std::map<std::string, KitSpec>& kits, const std::string& key) {
  auto found = kits.find(key);
  if (found == kits.end()) throw std::runtime_error(fmt::format("kit {} is not in the cell list", key));
  return found->second;
}

void print_corner(const Corner& corner) {
  std::cout << fmt::format("corner       {}\nprocess      {}\nvoltage      {} V\ntemperature  {} C\n", corner.name,
                           corner.process, corner.voltage, corner.temperature);
  for (const KitHeader* header : {&corner.hd, &corner.hdll})
    std::cout << fmt::format(
        "{:<36} thresholds in {}/{} out {}/{} slew {}-{} % derate {} units {} {} {}{}\n", header->library,
        header->input_threshold_pct_rise, header->input_threshold_pct_fall, header->output_threshold_pct_rise,
        header->output_threshold_pct_fall, header->slew_lower_threshold_pct_rise,
        header->slew_upper_threshold_pct_rise, header->slew_derate_from_library, header->time_unit,
        header->pulling_resistance_unit, header->capacitive_load_scale, header->capacitive_load_name);
}

// A cell left out of a library must stand on the pending list by name
bool named_in_pending(const std::string& pending, const std::string& cell) {
  std::ifstream in(pending);
  if (!in) throw std::runtime_error(fmt::format("{}: cannot open the pending list", pending));
  std::string line;
  while (std::getline(in, line)) {
    std::string key = line.substr(0, line.find_first_of(" \t"));
    if (key.find(cell) != std::string::npos) return true;
  }
  return false;
}

// The one SPEF of a case folder, or the file itself
fs::path spef_of(const fs::path& case_path) {
  if (fs::is_regular_file(case_path)) return case_path;
  if (!fs::is_directory(case_path)) throw std::runtime_error(fmt::format("{}: no such case", case_path.string()));
  std::vector<fs::path> found;
  for (const auto& entry : fs::directory_iterator(case_path))
    if (entry.path().extension() == ".spef") found.push_back(entry.path());
  if (found.size() != 1)
    throw std::runtime_error(fmt::format("{}: holds {} SPEF files, not one", case_path.string(), found.size()));
  return found.front();
}

// Every rule on every net of spef, the layer rule only when route_path is
// given. When spef holds only some nets of whole, the route rows of the
// other nets of whole are left out with them; a row naming a net that whole
// lacks is still checked, and refused.
RcReport run_rc_rules(const Spef& spef, const std::string& route_path, const std::string& interconnect,
                      const Spef* whole = nullptr) {
  if (route_path.empty()) return check_rc(spef, nullptr, nullptr);
  TechLefFiles files = read_interconnect(interconnect);
  TechBands bands = read_tech_bands(files.min, files.max);
  RouteFile route = read_route(route_path);
  if (whole)
    route.rows.erase(std::remove_if(route.rows.begin(), route.rows.end(),
                                    [&](const RouteRow& row) {
                                      return !spef.find_net(row.net) && whole->find_net(row.net);
                                    }),
                     route.rows.end());
  return check_rc(spef, &route, &bands);
}

int check_case(const fs::path& case_path, const std::string& interconnect, bool no_layer_check) {
  fs::path spef_path = spef_of(case_path);
  fs::path route_path = fs::path(spef_path).replace_extension(".route");
  Spef spef = read_spef(spef_path.string());

  if (!no_layer_check && !fs::exists(route_path))
    throw std::runtime_error(fmt::format(
        "{}: no route file beside the SPEF, so the layer rule cannot run (--no-layer-check runs the other rules "
        "and the report says that it was left out)",
        route_path.string()));
  RcReport report = run_rc_rules(spef, no_layer_check ? "" : route_path.string(), interconnect);
  std::cout << format_rc_report(report);
  return report.passed() ? 0 : 1;
}

// ----------------------------------------------------------------------
// Case input shared by reduce and time
// ----------------------------------------------------------------------

// Every rule of check on every clock net of the case, the layer rule only
// when the route file is there. A failed check prints its report and stops
// the command before anything is reduced or timed.
RcReport check_case_rc(const CaseFiles& files, const Spef& clock_nets, const Spef& whole,
                       const std::string& interconnect) {
  RcReport report = run_rc_rules(clock_nets, files.route, interconnect, &whole);
  if (!report.passed()) {
    std::cout << format_rc_report(report);
    throw std::runtime_error(fmt::format("{}: the RC checks failed, so the case is not timed", files.spef));
  }
  return report;
}

std::string rc_check_line(const CaseFiles& files, const RcReport& report) {
  if (report.layer_rule_run)
    return fmt::format("RC check PASS on {} clock nets, layer rule run with {}", report.nets.size(), files.route);
  return fmt::format("RC check PASS on {} clock nets, layer rule not run: no route file beside {}", report.nets.size(),
                     files.spef);
}

// Both kits' trees of a case, bound to the SPEF, with the same sinks
std::vector<ClockTree> case_trees(const CaseFiles& files, const ClockSettings& clock, const Spef& spef,
                                  const std::vector<std::string>& kits,
                                  const std::vector<const LibertyLibrary*>& libraries) {
  std::vector<ClockTree> trees;
  std::vector<VerilogModule> modules(kits.size());
  for (std::size_t k = 0; k < kits.size(); ++k)
    trees.push_back(load_case_tree(files, clock, kits[k], libraries, nullptr, &modules[k]));
  for (std::size_t k = 1; k < trees.size(); ++k)
    compare_tree_sinks(trees[0], files.netlist(kits[0]), trees[k], files.netlist(kits[k]));
  for (std::size_t k = 0; k < kits.size(); ++k) bind_clock_nets(trees[k], modules[k], spef);
  return trees;
}

// The clock nets of every tree, for the RC checks
Spef clock_nets_of(const Spef& spef, const std::vector<ClockTree>& trees) {
  Spef nets = clock_nets_only(spef, trees.front());
  for (std::size_t k = 1; k < trees.size(); ++k)
    for (const SpefNet& net : clock_nets_only(spef, trees[k]).nets)
      if (!nets.find_net(net.name)) nets.nets.push_back(net);
  return nets;
}

// ----------------------------------------------------------------------
// reduce
// ----------------------------------------------------------------------

std::string reduction_row(const TreeStage& stage, const StageReduction& reduction) {
  const PiModel& pi = reduction.pi;
  std::string driver = stage.driver_instance.empty() ? "port" : stage.driver_instance;
  std::string row = fmt::format("{:<10} {:<7} {:<4} {:>9.3f} {:>9.2f} {:>9.3f}", stage.net, driver, reduction.edge,
                                pi.c_near * 1e15, pi.resistance, pi.c_far * 1e15);
  if (!reduction.driven) return row + (pi.lumped ? "  lumped" : "") + "\n";
  const CeffResult& ceff = reduction.ceff;
  const Thevenin& source = reduction.thevenin;
  return row + fmt::format(" {:>9.3f} {:>9.3f} {:>9.1f} {:>9.1f} {:>9.1f} {:>9.1f} {:<3} {:>9.1f} {:>9.1f}{}\n",
                           ceff.ceff_delay * 1e15, ceff.ceff_slew * 1e15, ceff.delay * 1e12, ceff.slew * 1e12,
                           source.slope_resistance, source.resistance, source.capped ? "yes" : "no",
                           source.start * 1e12, source.ramp * 1e12, pi.lumped ? "  lumped" : "");
}

// Every stage of a case in each kit, both net edges. A stage that cannot be
// reduced is printed with its reason and makes the command exit 1.
int reduce_case(const std::string& folder, const std::vector<std::string>& kits, const std::string& lib_dir,
                const Corner& corner, const double* slew_ns, const std::string& interconnect) {
  if (slew_ns && !(std::isfinite(*slew_ns) && *slew_ns > 0))
    throw std::runtime_error(fmt::format("reduce: --slew {} is not a slew above 0 ns", *slew_ns));
  CaseFiles files = find_case(folder);
  ClockSettings clock = read_clock(files.clock);
  Spef spef = read_spef(files.spef);
  TimingLibraries timing = read_timing_libraries(lib_dir, corner);
  std::vector<ClockTree> trees = case_trees(files, clock, spef, kits, timing.written);
  RcReport rc = check_case_rc(files, clock_nets_of(spef, trees), spef, interconnect);
  std::cout << rc_check_line(files, rc) << "\n";
  double input_slew = slew_ns ? *slew_ns * 1e-9 : clock.root_slew;

  int failed = 0;
  for (std::size_t k = 0; k < kits.size(); ++k) {
    const std::string& kit = kits[k];
    const ClockTree& tree = trees[k];
    std::cout << fmt::format("== {} {}: {} stages, input slew {:.1f} ps at every driver input\n", folder, kit,
                             tree.stages.size(), input_slew * 1e12);
    std::cout << fmt::format("{:<10} {:<7} {:<4} {:>9} {:>9} {:>9} {:>9} {:>9} {:>9} {:>9} {:>9} {:>9} {:<3} {:>9} {:>9}\n",
                             "net", "driver", "edge", "Cnear fF", "R ohm", "Cfar fF", "Ceffd fF", "Ceffs fF",
                             "delay ps", "slew ps", "Rslope", "Rd ohm", "cap", "start ps", "ramp ps");
    for (const TreeStage& stage : tree.stages) {
      for (const char* edge : {"rise", "fall"}) {
        try {
          std::cout << reduction_row(stage, reduce_stage(stage, spef, timing.written, edge, input_slew));
        } catch (const std::exception& error) {
          ++failed;
          std::cout << fmt::format("{:<10} not reduced: {}\n", stage.net, error.what());
        }
      }
    }
  }
  if (failed) std::cout << fmt::format("{} stage edges not reduced\n", failed);
  return failed ? 1 : 0;
}

// ----------------------------------------------------------------------
// time
// ----------------------------------------------------------------------

// Trees of this many stages print a line as each level is timed
constexpr std::size_t progress_stages = 64;

void write_text_file(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  out.close();
  if (!out) throw std::runtime_error(fmt::format("{}: cannot write", path.string()));
}

// Both kits, both root edges. The report is written only when every stage
// of both kits was timed; a report left from an earlier run is removed
// first, so a failed run leaves none behind.
int time_case(const std::string& folder, const std::string& lib_dir, std::string out_dir, const Corner& corner,
              const std::string& interconnect) {
  if (out_dir.empty()) {
    fs::path case_path(folder);
    if (!case_path.has_filename()) case_path = case_path.parent_path();
    out_dir = (fs::path("build/time") / case_path.filename()).string();
  }
  fs::path report = fs::path(out_dir) / "skew.rpt", csv = fs::path(out_dir) / "skew.csv";
  fs::remove(report);
  fs::remove(csv);

  CaseFiles files = find_case(folder);
  ClockSettings clock = read_clock(files.clock);
  Spef spef = read_spef(files.spef);
  TimingLibraries timing = read_timing_libraries(lib_dir, corner);
  const std::vector<std::string> kit_names = {"hdll", "hd"};
  std::vector<ClockTree> bound = case_trees(files, clock, spef, kit_names, timing.written);
  RcReport rc = check_case_rc(files, clock_nets_of(spef, bound), spef, interconnect);
  std::cout << rc_check_line(files, rc) << "\n";

  std::vector<std::shared_ptr<const ClockTree>> trees;
  for (ClockTree& tree : bound) trees.push_back(std::make_shared<const ClockTree>(std::move(tree)));

  std::vector<KitTiming> kits;
  for (std::size_t k = 0; k < kit_names.size(); ++k) {
    PropagationOptions options;
    if (trees[k]->stages.size() >= progress_stages)
      options.progress = [](const std::string& line) { std::cerr << line << "\n"; };
    kits.push_back(propagate_tree(kit_names[k], trees[k], spef, clock, timing.written, options));
  }

  ReportHeader header;
  header.case_folder = folder;
  header.corner = corner.name;
  for (const LibertyLibrary* library : timing.written) header.libraries.push_back(library->path);
  header.command = fmt::format("olclocktree time {} --lib {} --out {}", folder, lib_dir, out_dir);
  header.clock = clock;
  header.rc_check = rc_check_line(files, rc);
  std::string report_text = skew_report_text(header, kits);
  std::string csv_text = skew_csv_text(clock, kits);

  fs::create_directories(out_dir);
  write_text_file(report, report_text);
  write_text_file(csv, csv_text);
  for (const KitTiming& kit : kits)
    std::cout << fmt::format("{:<5} skew {:.2f} ps, insertion delay {:.2f} to {:.2f} ps over {} sinks\n", kit.kit,
                             kit.summary.skew * 1e12, kit.summary.insertion_min * 1e12,
                             kit.summary.insertion_max * 1e12, kit.sinks.size());
  std::cout << fmt::format("wrote {}\nwrote {}\n", report.string(), csv.string());
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"olclocktree: clock tree timing on characterised sky130 tables"};
  app.require_subcommand(1);
  app.footer(
      "DATA is PREFIX/share/olclocktree for an installed PREFIX/bin/olclocktree, or share/olclocktree in the build\n"
      "folder, which links to the source tree's decks and build/lib. An option given on the line always wins.\n"
      "The defaults of time --out, gen-tree --out, liberty --out and --pending, and the work folders of\n"
      "characterise and liberty (--char, --extracted, --runs) are relative to the current folder.");
  std::string cells;
  app.add_option("--cells", cells, "cell list (default DATA/decks/cells.toml)");

  auto* corner_command = app.add_subcommand("corner", "print the shared low-supply corner");

  auto* char_command = app.add_subcommand("characterise", "simulate the tables of the kits' cells through one pool");
  std::vector<std::string> kit_keys = {"hd", "hdll"};
  std::string kit_key, decks, extracted = "build/extracted", char_dir = "build/char", runs = "build/runs";
  unsigned jobs = 0;
  char_command->add_option("--kit", kit_keys, "hd, hdll or both")->capture_default_str();
  char_command->add_option("--decks", decks, "deck templates (default DATA/decks)");
  char_command->add_option("--extracted", extracted)->capture_default_str();
  char_command->add_option("--char", char_dir)->capture_default_str();
  char_command->add_option("--runs", runs, "run folders")->capture_default_str();
  char_command->add_option("-j,--jobs", jobs, "workers, at most nproc (0: nproc)")->capture_default_str();
  std::vector<std::string> only_cells;
  std::size_t first_points = 3;
  char_command->add_option("--cell", only_cells, "characterise only these cells");
  char_command->add_option("--first-points", first_points, "points an axis before refinement")->capture_default_str();
  bool full_brackets = false;
  char_command->add_flag("--full-brackets", full_brackets,
                         "search the first flip-flop grid alone, every point on its full bracket");
  std::vector<std::string> committed_records;
  char_command->add_option("--constraints", committed_records,
                           "committed flip-flop record: search its first grid afresh and take its constraint tables");

  auto* lib_command = app.add_subcommand("liberty", "write one kit's library from build/char");
  std::string lib_dir, pending = "signoff/pending";
  lib_command->add_option("--kit", kit_key, "hd or hdll")->required();
  lib_command->add_option("--char", char_dir)->capture_default_str();
  lib_command->add_option("--out", lib_dir, "library folder (default build/lib)");
  lib_command->add_option("--pending", pending)->capture_default_str();

  auto* check_command = app.add_subcommand("check", "RC checks of a case's SPEF and route file");
  std::string case_path, interconnect;
  const std::string interconnect_help = "technology LEF files (default DATA/decks/interconnect.toml)";
  bool no_layer_check = false;
  check_command->add_option("case", case_path, "case folder or SPEF file")->required();
  check_command->add_option("--interconnect", interconnect, interconnect_help);
  check_command->add_flag("--no-layer-check", no_layer_check, "run without a route file; the layer rule is left out");

  auto* gen_command = app.add_subcommand("gen-tree", "write one generated clock tree case");
  std::string tree_kind, tree_out;
  unsigned tree_seed = 0;
  gen_command->add_option("kind", tree_kind, "h16, long_branch, mixed_leaves, vias or inverted_root")->required();
  gen_command->add_option("--out", tree_out, "case folder (default tests/cases/tree_KIND)");
  gen_command->add_option("--seed", tree_seed, "seed (default: the kind's own)");
  gen_command->add_option("--interconnect", interconnect, interconnect_help);

  auto* reduce_command = app.add_subcommand("reduce", "pi model, Ceff and Thevenin driver of every stage of a case");
  std::vector<std::string> reduce_kits = {"hdll", "hd"};
  double reduce_slew_ns = 0;
  reduce_command->add_option("case", case_path, "case folder")->required();
  reduce_command->add_option("--kit", reduce_kits, "hdll, hd or both")->capture_default_str();
  reduce_command->add_option("--lib", lib_dir, "folder of the written libraries (default DATA/lib)");
  reduce_command->add_option("--slew", reduce_slew_ns, "input slew in ns at every driver (default: the root slew)");
  reduce_command->add_option("--interconnect", interconnect, interconnect_help);

  auto* time_command = app.add_subcommand("time", "skew and insertion delay of one case in both kits");
  std::string time_out;
  time_command->add_option("case", case_path, "case folder")->required();
  time_command->add_option("--lib", lib_dir, "folder of the written libraries (default DATA/lib)");
  time_command->add_option("--out", time_out, "report folder (default build/time/CASE under the current folder)");
  time_command->add_option("--interconnect", interconnect, interconnect_help);

  CLI11_PARSE(app, argc, argv);

  try {
    // Defaults from the data folder, searched only when an option is left out.
    // The build folder's links are resolved, so the report names the files read.
    std::optional<DataFolder> data;
    auto data_default = [&](std::string& option, const char* below) {
      if (!option.empty()) return;
      if (!data) data = find_data_folder(executable_path());
      option = fs::weakly_canonical(data->required() / below).string();
    };
    if (!*check_command && !*gen_command) data_default(cells, "decks/cells.toml");
    if (*char_command) data_default(decks, "decks");
    if (*gen_command || *reduce_command || *time_command || (*check_command && !no_layer_check))
      data_default(interconnect, "decks/interconnect.toml");
    if (*reduce_command || *time_command) data_default(lib_dir, "lib");
    if (*lib_command && lib_dir.empty()) lib_dir = "build/lib";

    if (*check_command) return check_case(case_path, interconnect, no_layer_check);

    if (*gen_command) {
      const TreeKind* kind = nullptr;
      for (const auto& known : tree_kinds())
        if (known.name == tree_kind) kind = &known;
      if (!kind) throw std::runtime_error(fmt::format("gen-tree: no tree kind {}", tree_kind));
      std::string command = "olclocktree gen-tree " + kind->name;
      if (gen_command->count("--seed") && tree_seed != kind->seed) command += fmt::format(" --seed {}", tree_seed);
      else tree_seed = kind->seed;
      if (tree_out.empty()) tree_out = "tests/cases/tree_" + kind->name;
      TechLefFiles files = read_interconnect(interconnect);
      generate_tree_case(kind->name, tree_seed, read_tech_bands(files.nom, files.nom), tree_out, command);
      std::cout << fmt::format("wrote {} ({}, seed {})\n", tree_out, kind->name, tree_seed);
      return 0;
    }

    auto kits = read_cells(cells);
    Corner corner = corner_of(kits);

    if (*time_command) return time_case(case_path, lib_dir, time_out, corner, interconnect);

    if (*reduce_command) {
      for (const std::string& key : reduce_kits) kit_of(kits, key);
      const double* slew = reduce_command->count("--slew") ? &reduce_slew_ns : nullptr;
      return reduce_case(case_path, reduce_kits, lib_dir, corner, slew, interconnect);
    }

    if (*corner_command) {
      print_corner(corner);
      return 0;
    }

    if (*char_command) {
      std::vector<KitSpec> chosen;
      std::set<std::string> found_cells;
      for (const std::string& key : kit_keys) {
        KitSpec kit = kit_of(kits, key);
        if (!only_cells.empty()) {
          auto wanted = [&](const std::string& name) {
            bool keep = std::find(only_cells.begin(), only_cells.end(), name) != only_cells.end();
            if (keep) found_cells.insert(name);
            return keep;
          };
          std::vector<DriverSpec> drivers;
          for (const auto& driver : kit.drivers)
            if (wanted(driver.name)) drivers.push_back(driver);
          std::vector<FlopSpec> flops;
          for (const auto& flop : kit.flops)
            if (wanted(flop.name)) flops.push_back(flop);
          kit.drivers = drivers;
          kit.flops = flops;
        }
        if (!kit.drivers.empty() || !kit.flops.empty()) chosen.push_back(kit);
      }
      for (const std::string& name : only_cells)
        if (!found_cells.count(name)) throw std::runtime_error(fmt::format("--cell {} is no cell of the chosen kits", name));
      CharOptions options;
      options.corner = corner;
      options.models = model_library();
      options.decks = decks;
      options.extracted = extracted;
      options.char_dir = char_dir;
      options.first_points = first_points;
      if (!fs::exists(options.models)) throw std::runtime_error(fmt::format("{}: no model library", options.models));
      SpicePool pool(runs, jobs);
      auto start = std::chrono::steady_clock::now();
      std::set<std::string> cells;
      std::string names;
      std::vector<KitSpec> with_drivers, with_flops;
      for (const auto& kit : chosen) {
        for (const auto& driver : kit.drivers) cells.insert(driver.name);
        for (const auto& flop : kit.flops) cells.insert(flop.name);
        names += (names.empty() ? "" : " ") + kit.key;
        if (!kit.drivers.empty()) with_drivers.push_back(kit);
        if (!kit.flops.empty()) with_flops.push_back(kit);
      }
      std::cout << fmt::format("characterising {} cells of {} at {} on {} workers\n", cells.size(), names, corner.name,
                               pool.workers());

      int bad = 0;
      auto report = [&](const char* what, const CharSummary& summary, double seconds) {
        for (const auto& table : summary.tables) bad += table.status != "pass";
        std::cout << fmt::format("{} {}: {} tables, {} ngspice runs, {} points, {:.0f} s\n", names, what,
                                 summary.tables.size(), summary.runs, summary.points, seconds);
      };
      auto seconds_since = [](auto from) {
        return std::chrono::duration<double>(std::chrono::steady_clock::now() - from).count();
      };
      if (!with_drivers.empty()) {
        CharSummary drivers = characterise_drivers(with_drivers, options, pool);
        report("drivers", drivers, seconds_since(start));
      }
      auto flop_start = std::chrono::steady_clock::now();
      if (!with_flops.empty()) {
        FlopOptions flop_options;
        flop_options.warm_starts = !full_brackets;
        flop_options.refine = !full_brackets;
        for (const std::string& path : committed_records) {
          FlopRecord committed = read_flop_record(path);
          flop_options.committed[committed.cell] = committed;
        }
        CharSummary flops = characterise_flops(with_flops, options, flop_options, pool);
        report("flip-flops", flops, seconds_since(flop_start));
      }
      std::cout << fmt::format("{}: {} ngspice runs, {:.0f} s, {} tables not passed\n", names, pool.runs(),
                               seconds_since(start), bad);
      return 0;
    }

    if (*lib_command) {
      const KitSpec& kit = kit_of(kits, kit_key);
      std::string generator = fmt::format("olclocktree liberty --kit {} --char {} --out {}", kit.key, char_dir, lib_dir);
      std::vector<std::string> left_out;
      LibraryModel library = assemble_library(kit, corner, char_dir, generator, left_out);
      std::string path = (fs::path(lib_dir) / (library.name + ".lib")).string();
      write_liberty_file(library, path);
      std::cout << fmt::format("wrote {} with {} cells\n", path, library.cells.size());
      std::string setup_csv = (fs::path(lib_dir) / (library.name + ".setup.csv")).string();
      if (write_setup_csv(kit, corner, char_dir, setup_csv, generator)) std::cout << fmt::format("wrote {}\n", setup_csv);
      int unlisted = 0;
      for (const std::string& line : left_out) {
        std::string cell = line.substr(0, line.find(':'));
        bool listed = named_in_pending(pending, cell);
        unlisted += !listed;
        std::cout << fmt::format("left out {}{}\n", line, listed ? "" : " (not named in the pending list)");
      }
      return unlisted ? 3 : 0;
    }
  } catch (const std::exception& error) {
    std::cerr << "olclocktree: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
