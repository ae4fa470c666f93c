// ----------------------------------------------------------------------
// library.cpp: library assembly from the characterisation records
// ----------------------------------------------------------------------
#include "char/library.hpp"

#include <fmt/format.h>

#include <algorithm>

#include "char/store.hpp"
#include "liberty/lef.hpp"

namespace olct {

LibraryModel assemble_library(const KitSpec& kit, const Corner& corner, const std::string& char_dir,
                              const std::string& generator, std::vector<std::string>& left_out) {
  LibraryModel library;
  library.header = kit_header(corner, kit.key);
  library.corner = corner;
  library.name = fmt::format("{}__{}", kit.library, corner.name);
  library.generator = generator;
  double time = unit_scale(library.header.time_unit);
  double capacitance = library.header.capacitive_load_scale * unit_scale(library.header.capacitive_load_name);

  for (const DriverSpec& driver : kit.drivers) {
    TableRecord rise = read_record(record_path(char_dir, kit.key, driver.name, driver.input, "rise"));
    TableRecord fall = read_record(record_path(char_dir, kit.key, driver.name, driver.input, "fall"));
    std::string missed;
    for (const TableRecord* record : {&rise, &fall}) {
      if (record->cell != driver.name || record->corner != corner.name)
        throw StoreError(fmt::format("record of {} {} holds {} at {}", driver.name, record->edge, record->cell,
                                     record->corner));
      if (record->status != "pass")
        missed += fmt::format("{}{} table {}: {:.2f} % ({})", missed.empty() ? "" : "; ", record->edge,
                              record->status, record->worst_percent, record->detail);
    }
    if (!missed.empty()) {
      left_out.push_back(fmt::format("{}: {}", driver.name, missed));
      continue;
    }

    auto table = [&](const TableRecord& record, bool want_delay) {
      Table out;
      for (double slew : record.slews) out.index_1.push_back(slew / time);
      for (double load : record.loads) out.index_2.push_back(load / capacitance);
      for (double slew : record.slews)
        for (double load : record.loads) {
          const Sample& sample = record.samples.at({slew, load});
          out.values.push_back((want_delay ? sample.delay : sample.slew) / time);
        }
      out.check_shape();
      return out;
    };

    CellModel cell;
    cell.name = driver.name;
    cell.area = lef_area(kit.lef, driver.name);
    PinModel input;
    input.name = driver.input;
    input.direction = "input";
    const TableRecord& from_rise = rise.input_edge == "rise" ? rise : fall;
    const TableRecord& from_fall = rise.input_edge == "rise" ? fall : rise;
    input.rise_capacitance = from_rise.pin_capacitance / capacitance;
    input.fall_capacitance = from_fall.pin_capacitance / capacitance;
    PinModel output;
    output.name = driver.output;
    output.direction = "output";
    output.function = driver.function;
    output.max_capacitance = std::min(rise.loads.back(), fall.loads.back()) / capacitance;
    output.max_transition = std::min(rise.slews.back(), fall.slews.back()) / time;
    cell.pins = {input, output};

    ArcModel arc;
    arc.related_pin = driver.input;
    arc.timing_sense = driver.inverting() ? "negative_unate" : "positive_unate";
    arc.cell_rise = table(rise, true);
    arc.rise_transition = table(rise, false);
    arc.cell_fall = table(fall, true);
    arc.fall_transition = table(fall, false);
    cell.arcs = {arc};
    library.cells.push_back(cell);
  }
  return library;
}

bool write_setup_csv(const KitSpec& kit, const Corner&, const std::string&, const std::string&, const std::string&) {
  if (kit.flops.empty()) return false;
  throw std::runtime_error("setup.csv is not written yet");
}

}  // namespace olct
