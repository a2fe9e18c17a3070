// ---------------------------------------------------------------------------
// path_sta.cpp - OpenSTA arrivals along a timed path
// ---------------------------------------------------------------------------
#include "paths/path_sta.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

#include <fmt/format.h>

#include "core/command.h"
#include "deck/deck_text.h"

namespace fs = std::filesystem;

namespace ct {

namespace {

// Two fs: the printed arrivals carry six decimals of a ns
constexpr double kSameArrivalNs = 2e-6;

using Fields = std::map<std::string, std::string>;

Fields read_fields(std::istringstream& words, const std::string& where) {
  Fields fields;
  for (std::string word; words >> word;) {
    const std::size_t equals = word.find('=');
    if (equals == std::string::npos || equals == 0) throw Error(where + ": \"" + word + "\" is not key=value");
    if (!fields.emplace(word.substr(0, equals), word.substr(equals + 1)).second)
      throw Error(where + ": key " + word.substr(0, equals) + " given twice");
  }
  return fields;
}

const std::string& text_field(const Fields& fields, const std::string& key, const std::string& where) {
  auto found = fields.find(key);
  if (found == fields.end() || found->second.empty()) throw Error(where + ": no " + key);
  return found->second;
}

double number_field(const Fields& fields, const std::string& key, const std::string& where) {
  const std::string& text = text_field(fields, key, where);
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used != text.size() || !std::isfinite(value)) throw Error(where + ": " + key + "=" + text + " is not a number");
  return value;
}

// An arrival or slew of a point line: a number, or -INF where no path
// reaches that edge (the edge a clear never launches)
double arrival_field(const Fields& fields, const std::string& key, const std::string& where) {
  if (text_field(fields, key, where) == "-INF") return -std::numeric_limits<double>::infinity();
  return number_field(fields, key, where);
}

void check_keys(const Fields& fields, const std::vector<std::string>& keys, const std::string& where) {
  if (fields.size() != keys.size()) throw Error(where + ": expected exactly the fields of its kind");
  for (const std::string& key : keys) text_field(fields, key, where);
}

Edge edge_field(const Fields& fields, const std::string& where, const std::string& key = "input_edge") {
  const std::string& text = text_field(fields, key, where);
  if (text == "rise") return Edge::rise;
  if (text == "fall") return Edge::fall;
  throw Error(where + ": " + key + "=" + text + " is neither rise nor fall");
}

std::string tcl_list(const std::vector<double>& values) { return "{" + spice_list(values) + "}"; }

std::string tcl_word(const std::string& text) { return "{" + text + "}"; }

}  // namespace

StaArrivals parse_sta_arrivals(const std::string& output, const std::string& source) {
  StaArrivals arrivals;
  std::istringstream lines(output);
  int line_number = 0;
  for (std::string line; std::getline(lines, line);) {
    ++line_number;
    const std::string where = fmt::format("{}:{}", source, line_number);
    std::istringstream words(line);
    std::string tag, kind;
    words >> tag >> kind;
    if (tag != "CTSTA") throw Error(where + ": sta printed \"" + line + "\"");
    const Fields fields = read_fields(words, where);
    if (kind == "arc") {
      check_keys(fields, {"instance", "from", "to", "type", "condition"}, where);
      arrivals.arcs.push_back({fields.at("instance"), fields.at("from"), fields.at("to"), fields.at("type"),
                               fields.at("condition")});
    } else if (kind == "point") {
      check_keys(fields,
                 {"slew_ns", "load_pf", "pin", "arrival_rise_ns", "arrival_fall_ns", "slew_rise_ns", "slew_fall_ns"},
                 where);
      StaPoint point;
      point.slew_ns = number_field(fields, "slew_ns", where);
      point.load_pf = number_field(fields, "load_pf", where);
      point.pin = fields.at("pin");
      point.arrival_rise_ns = arrival_field(fields, "arrival_rise_ns", where);
      point.arrival_fall_ns = arrival_field(fields, "arrival_fall_ns", where);
      point.slew_rise_ns = arrival_field(fields, "slew_rise_ns", where);
      point.slew_fall_ns = arrival_field(fields, "slew_fall_ns", where);
      arrivals.points.push_back(point);
    } else if (kind == "path") {
      check_keys(fields, {"slew_ns", "load_pf", "input_edge", "arrival_ns"}, where);
      arrivals.ends.push_back({number_field(fields, "slew_ns", where), number_field(fields, "load_pf", where),
                               edge_field(fields, where), number_field(fields, "arrival_ns", where)});
    } else if (kind == "launch") {
      check_keys(fields, {"slew_ns", "load_pf", "pin", "edge", "arrival_ns", "arc_slew_ns"}, where);
      arrivals.launches.push_back({number_field(fields, "slew_ns", where), number_field(fields, "load_pf", where),
                                   fields.at("pin"), edge_field(fields, where, "edge"),
                                   number_field(fields, "arrival_ns", where),
                                   number_field(fields, "arc_slew_ns", where)});
    } else if (kind == "end") {
      check_keys(fields, {"slew_ns", "load_pf", "input_edge", "output_edge", "arrival_ns"}, where);
      arrivals.pin_ends.push_back({number_field(fields, "slew_ns", where), number_field(fields, "load_pf", where),
                                   edge_field(fields, where), edge_field(fields, where, "output_edge"),
                                   number_field(fields, "arrival_ns", where)});
    } else {
      throw Error(where + ": unknown CTSTA line \"" + line + "\"");
    }
  }
  if (line_number == 0) throw Error(source + ": sta printed nothing");
  return arrivals;
}

std::string sta_condition(const std::string& when) {
  if (when.empty()) return "-";
  std::string condition;
  for (char c : when) {
    if (c == ' ') continue;
    condition += c == '&' ? '*' : c;
  }
  return condition;
}

std::string sta_arc_type(const std::string& timing_type) {
  if (timing_type == "combinational") return "combinational";
  if (timing_type == "rising_edge") return "Reg_Clk_to_Q";
  if (timing_type == "clear") return "Reg_Set/Clr";
  throw Error("no OpenSTA role is known for timing_type " + timing_type);
}

double sta_arrival_ns(const StaArrivals& arrivals, const TimedPath& path, const PathPoint& point, Edge launch_edge,
                      double slew_ns, double load_pf) {
  const StaPoint* found = nullptr;
  for (const StaPoint& candidate : arrivals.points)
    if (candidate.pin == point.pin && same_setting(candidate.slew_ns, slew_ns) && same_setting(candidate.load_pf, load_pf)) {
      if (found) throw Error(fmt::format("sta gave {} twice at slew {} ns, load {} pF", point.pin, slew_ns, load_pf));
      found = &candidate;
    }
  if (!found) throw Error(fmt::format("sta gave no arrival at {} for slew {} ns, load {} pF", point.pin, slew_ns, load_pf));
  const Edge edge = path.edge_at(point, launch_edge);
  const double arrival_ns = edge == Edge::rise ? found->arrival_rise_ns : found->arrival_fall_ns;
  if (!std::isfinite(arrival_ns))
    throw Error(fmt::format("sta gave no {} arrival at {} for slew {} ns, load {} pF", edge_name(edge), point.pin,
                            slew_ns, load_pf));
  return arrival_ns;
}

void check_sta_arrivals(const StaArrivals& arrivals, const TimedPath& path, const std::vector<double>& slews_ns,
                        const std::vector<double>& loads_pf, const std::string& source) {
  const std::string where = source + ": path " + path.spec.name;
  const bool flop_launch = path.spec.launched_by_flop();

  // Arcs
  for (const PathStage& stage : path.stages) {
    std::vector<const StaArc*> enabled;
    for (const StaArc& arc : arrivals.arcs)
      if (arc.instance == stage.instance && arc.from_pin == stage.input_pin && arc.to_pin == stage.output_pin &&
          arc.type != "-")
        enabled.push_back(&arc);
    if (enabled.size() != 1)
      throw Error(fmt::format("{}: sta leaves {} arcs of {} {} -> {} enabled, not one", where, enabled.size(),
                              stage.instance, stage.input_pin, stage.output_pin));
    const StaArc& arc = *enabled.front();
    if (arc.type != sta_arc_type(stage.timing_type) || arc.condition != sta_condition(stage.when)) {
      if (!stage.sequential())
        throw Error(fmt::format("{}: sta takes the {} arc \"{}\" of {} {} -> {}, the case levels select \"{}\"", where,
                                arc.type, arc.condition, stage.instance, stage.input_pin, stage.output_pin,
                                sta_condition(stage.when)));
      throw Error(fmt::format("{}: sta takes the {} arc \"{}\" of {} {} -> {}, the path launches by its {} arc", where,
                              arc.type, arc.condition, stage.instance, stage.input_pin, stage.output_pin,
                              stage.timing_type));
    }
    if (!flop_launch) continue;
    for (const std::string& pin : stage.disabled_pins) {
      std::size_t lines = 0;
      for (const StaArc& other : arrivals.arcs) {
        if (other.instance != stage.instance || other.from_pin != pin || other.to_pin != stage.output_pin) continue;
        ++lines;
        if (other.type != "-")
          throw Error(fmt::format("{}: sta leaves the {} arc of {} {} -> {} enabled, which the path disables", where,
                                  other.type, stage.instance, pin, stage.output_pin));
      }
      if (lines == 0)
        throw Error(fmt::format("{}: sta printed no arc line of {} {} -> {}", where, stage.instance, pin,
                                stage.output_pin));
    }
  }

  // Counts
  const std::size_t settings = slews_ns.size() * loads_pf.size();
  if (arrivals.points.size() != settings * path.points.size())
    throw Error(fmt::format("{}: {} point lines where {} were due", where, arrivals.points.size(),
                            settings * path.points.size()));
  const std::size_t path_lines = flop_launch ? 0 : settings * 2;
  const std::size_t launch_lines = flop_launch ? settings : 0;
  const std::size_t end_lines = flop_launch ? settings * path.launch_edges().size() : 0;
  if (arrivals.ends.size() != path_lines)
    throw Error(fmt::format("{}: {} path lines where {} were due", where, arrivals.ends.size(), path_lines));
  if (arrivals.launches.size() != launch_lines)
    throw Error(fmt::format("{}: {} launch lines where {} were due", where, arrivals.launches.size(), launch_lines));
  if (arrivals.pin_ends.size() != end_lines)
    throw Error(fmt::format("{}: {} end lines where {} were due", where, arrivals.pin_ends.size(), end_lines));

  // Each end against its end point's edge
  const PathPoint& end_point = path.points.back();
  for (double slew_ns : slews_ns)
    for (double load_pf : loads_pf) {
      auto at_setting = [&](const auto& line) {
        return same_setting(line.slew_ns, slew_ns) && same_setting(line.load_pf, load_pf);
      };
      if (flop_launch) {
        const StaLaunch* launch = nullptr;
        for (const StaLaunch& candidate : arrivals.launches)
          if (at_setting(candidate)) launch = &candidate;
        const std::string launch_pin = path.stages.front().instance + "/" + path.stages.front().input_pin;
        const Edge input_edge = path.input_edge(path.launch_edges().front());
        if (!launch || launch->pin != launch_pin || launch->edge != input_edge)
          throw Error(fmt::format("{}: no launch line of {} {} at slew {} ns, load {} pF", where, launch_pin,
                                  edge_name(input_edge), slew_ns, load_pf));
        if (std::fabs(launch->arrival_ns) > kSameArrivalNs || std::fabs(launch->arc_slew_ns - slew_ns) > kSameArrivalNs)
          throw Error(fmt::format("{}: at slew {} ns, load {} pF, {} {} arrives at {} ns with slew {} ns; the launch "
                                  "must start there at 0 ns with the input slew",
                                  where, slew_ns, load_pf, launch_pin, edge_name(input_edge), launch->arrival_ns,
                                  launch->arc_slew_ns));
      }
      for (Edge launch_edge : path.launch_edges()) {
        const Edge input_edge = path.input_edge(launch_edge);
        const Edge output_edge = path.edge_at(end_point, launch_edge);
        double end_ns = 0;
        bool found = false;
        if (flop_launch) {
          for (const StaPinEnd& candidate : arrivals.pin_ends)
            if (at_setting(candidate) && candidate.input_edge == input_edge && candidate.output_edge == output_edge) {
              end_ns = candidate.arrival_ns;
              found = true;
            }
        } else {
          for (const StaPathEnd& candidate : arrivals.ends)
            if (at_setting(candidate) && candidate.input_edge == input_edge) {
              end_ns = candidate.arrival_ns;
              found = true;
            }
        }
        if (!found)
          throw Error(fmt::format("{}: no {} line for input {} at slew {} ns, load {} pF", where,
                                  flop_launch ? "end" : "path", edge_name(input_edge), slew_ns, load_pf));
        const double point_ns = sta_arrival_ns(arrivals, path, end_point, launch_edge, slew_ns, load_pf);
        if (std::fabs(point_ns - end_ns) > kSameArrivalNs)
          throw Error(fmt::format("{}: input {} at slew {} ns, load {} pF: the path ends at {} ns, the {} arrival at {} "
                                  "is {} ns, so the stage senses do not match sta's edges",
                                  where, edge_name(input_edge), slew_ns, load_pf, end_ns, edge_name(output_edge),
                                  end_point.pin, point_ns));
      }
    }
}

std::string sta_inputs_tcl(const TimedPath& path, const std::string& liberty_path, const std::string& verilog_path,
                           const std::string& spef_path, const std::vector<double>& slews_ns,
                           const std::vector<double>& loads_pf) {
  std::string case_levels;
  for (const auto& [port, level] : path.spec.case_levels)
    case_levels += (case_levels.empty() ? "" : " ") + port + " " + (level ? "1" : "0");
  std::string stages;
  for (const PathStage& stage : path.stages) {
    std::string disabled_pins;
    for (const std::string& pin : stage.disabled_pins) disabled_pins += (disabled_pins.empty() ? "" : " ") + pin;
    stages += (stages.empty() ? "" : " ") +
              fmt::format("{{{} {} {} {{{}}}}}", stage.instance, stage.input_pin, stage.output_pin, disabled_pins);
  }
  std::string points;
  for (const PathPoint& point : path.points) points += (points.empty() ? "" : " ") + point.pin;

  std::string text = "# path " + path.spec.name + ", written by celltiming paths\n";
  text += "set ct_liberty  " + tcl_word(liberty_path) + "\n";
  text += "set ct_verilog  " + tcl_word(verilog_path) + "\n";
  text += "set ct_top      " + tcl_word(path.module.name) + "\n";
  text += "set ct_spef     " + tcl_word(spef_path) + "\n";
  text += "set ct_case     {" + case_levels + "}\n";
  text += "set ct_from     " + tcl_word(path.spec.from_port) + "\n";
  text += "set ct_to       " + tcl_word(path.spec.to_port) + "\n";
  text += "set ct_slews_ns " + tcl_list(slews_ns) + "\n";
  text += "set ct_loads_pf " + tcl_list(loads_pf) + "\n";
  text += "set ct_stages   {" + stages + "}\n";
  text += "set ct_points   {" + points + "}\n";
  if (!path.spec.launched_by_flop()) return text;

  std::string ends;
  for (Edge launch_edge : path.launch_edges())
    ends += fmt::format("{}{{{} {}}}", ends.empty() ? "" : " ", edge_name(path.input_edge(launch_edge)),
                        edge_name(path.edge_at(path.points.back(), launch_edge)));
  const PathStage& flop = path.stages.front();
  text += "set ct_launch     " + tcl_word(launch_name(path.spec.launch)) + "\n";
  text += "set ct_clock      " + tcl_word(path.spec.clock_port) + "\n";
  text += "set ct_launch_pin " + tcl_word(flop.instance + "/" + flop.input_pin) + "\n";
  text += "set ct_load_net   " + tcl_word(path.end_net()) + "\n";
  text += "set ct_ends       {" + ends + "}\n";
  return text;
}

StaArrivals run_sta_arrivals(const TimedPath& path, const std::string& liberty_path, const std::string& spef_path,
                             const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                             const std::string& run_folder, const std::string& sta_command,
                             const std::string& paths_tcl) {
  auto absolute = [](const std::string& file) { return file.empty() ? file : fs::absolute(file).string(); };
  for (const std::string& file : {liberty_path, path.spec.verilog_path, paths_tcl})
    if (!fs::is_regular_file(file)) throw Error("path " + path.spec.name + ": sta input " + file + " does not exist");
  if (!spef_path.empty() && !fs::is_regular_file(spef_path))
    throw Error("path " + path.spec.name + ": SPEF " + spef_path + " does not exist");

  fs::create_directories(run_folder);
  auto write = [&](const std::string& name, const std::string& text) {
    std::ofstream out(fs::path(run_folder) / name, std::ios::binary | std::ios::trunc);
    out << text;
    if (!out) throw Error("cannot write " + run_folder + "/" + name);
  };
  write("sta_inputs.tcl", sta_inputs_tcl(path, absolute(liberty_path), absolute(path.spec.verilog_path),
                                         absolute(spef_path), slews_ns, loads_pf));
  write("sta.tcl", "# Run by hand in this folder: " + sta_command + " -no_init -no_splash -exit sta.tcl\n" +
                       "source sta_inputs.tcl\nsource " + tcl_word(absolute(paths_tcl)) + "\n");

  const CommandResult run = run_command("cd " + shell_quoted(run_folder) + " && " + sta_command +
                                        " -no_init -no_splash -exit sta.tcl");
  write("sta.log", run.output + "\n");
  const std::string log = run_folder + "/sta.log";
  if (run.exit_code == 127) throw Error("path " + path.spec.name + ": " + sta_command + " was not found");
  if (!run.ran())
    throw Error(fmt::format("path {}: sta exited with status {} (see {}): {}", path.spec.name, run.exit_code, log,
                            run.output.substr(0, 400)));
  StaArrivals arrivals = parse_sta_arrivals(run.output, log);
  check_sta_arrivals(arrivals, path, slews_ns, loads_pf, log);
  return arrivals;
}

}  // namespace ct
