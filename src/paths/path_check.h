// ---------------------------------------------------------------------------
// path_check.h - path delays of OpenSTA against ngspice
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "core/types.h"
#include "liberty/pending.h"
#include "paths/path_estimate.h"
#include "paths/path_sta.h"
#include "paths/timed_path.h"
#include "spice/ct_parser.h"

namespace ct {

// Worst error of a whole timed path, per netlist kind: the specification's
constexpr double kPathBoundPct = 10.0;

// Own lookups against OpenSTA on a path without wires. Both read the same
// file with the same arithmetic, so the bound only allows for the six
// printed decimals. It catches a misreading by OpenSTA or the Tcl (a wrong
// edge or group, a unit slip). An error in the written tables is read alike
// by both, and only kPathBoundPct against ngspice catches it.
constexpr double kEstimateBoundPct = 1.0;

// One launch edge of one path at one input slew and end load. On a path
// launched by a flop the input edge is the clock's or clear's, and the
// launch edge that of the flop output (launch_point).
struct PathDelayRow {
  std::string path;
  Edge input_edge = Edge::rise;
  Edge launch_edge = Edge::rise;
  std::string launch_point;  // "" on a path launched at a port; u1/Q
  Edge output_edge = Edge::rise;
  double slew_ns = 0;
  double load_pf = 0;
  double spice_ns = 0;  // input 50% to end 50%, chained netlists
  double sta_ns = 0;    // OpenSTA's arrival at the end port
  double error_pct() const { return 100 * (sta_ns - spice_ns) / spice_ns; }
  bool passed() const;  // |error_pct| <= kPathBoundPct
};

// "input rise", or "u1/Q fall" on a path launched by a flop
std::string row_launch(const PathDelayRow& row);

// Index of the row whose |error_pct| is largest; the first of equal ones.
// No rows throws.
std::size_t worst_path_row(const std::vector<PathDelayRow>& rows);

// ngspice arrivals of a path session keyed by (slew_ns, load_pf) as requested
using PathSpiceRecords = std::map<std::pair<double, double>, CtRecord>;

// One record for every slew and load pair and nothing else, each arrival
// positive. Throws ct::Error naming the source otherwise.
PathSpiceRecords read_path_records(const std::vector<CtRecord>& records, const TimedPath& path,
                                   const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                                   const std::string& source);

// Arrival at point `index` (from 0) for the launch edge
double spice_arrival_ns(const PathSpiceRecords& records, std::size_t index, Edge launch_edge, double slew_ns,
                        double load_pf);

// One point of a path for the report: both tools' arrivals
struct PathPointRow {
  std::string pin;
  Edge input_edge = Edge::rise;
  Edge edge = Edge::rise;
  double slew_ns = 0;
  double load_pf = 0;
  double spice_ns = 0;
  double sta_ns = 0;
  Edge launch_edge = Edge::rise;
};

// Own lookups against OpenSTA at one row of a path without wires
struct PathEstimateRow {
  Edge input_edge = Edge::rise;
  Edge launch_edge = Edge::rise;
  double slew_ns = 0;
  double load_pf = 0;
  PathEstimate estimate;
  double sta_ns = 0;
  double difference_pct() const { return 100 * (estimate.arrival_ns - sta_ns) / sta_ns; }
  bool passed() const;  // |difference_pct| <= kEstimateBoundPct
};

// Everything measured on one path
struct PathResult {
  TimedPath path;
  std::vector<double> slews_ns;
  std::vector<double> loads_pf;
  std::vector<PathDelayRow> rows;
  std::vector<PathPointRow> points;
  std::vector<PathEstimateRow> estimates;  // empty on a path with wires
};

// Rows, points and (without wires) estimates of one path from both tools'
// arrivals. A non-positive ngspice or OpenSTA path delay throws.
PathResult compare_path(const TimedPath& path, const std::map<std::string, KitCell>& library,
                        const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                        const PathSpiceRecords& spice, const StaArrivals& sta);

// Why a path is left out: "" when every cell of the netlist is in the
// library, else each missing cell with its reason. A cell is missing either
// because a present row of the pending list leaves it out (the row's reason
// is given), or because it was not characterised in this kind and corner:
// `database_folder` is given and holds no CELL.json. Any other missing cell
// throws ct::Error, because only those two may be absent.
std::string path_left_out_reason(const PathSpec& spec, const VerilogModule& module,
                                 const std::vector<std::string>& library_cells, const LibertyPending& pending,
                                 const std::string& database_folder = "");

// The committed SPEF of a path must be exactly `expected` (the wire writer's
// text for the control file's wires); a missing or differing file throws
// ct::Error naming the file and the command that writes it.
void check_spef_fixture(const PathSpec& spec, const std::string& expected, const std::string& paths_file);

// The input slews and end loads a path is run at: the midpoints of the first
// and the last interval of the first stage's index_1 and of the last
// stage's index_2, in the groups the case levels select. On a path launched
// by a flop the first stage is the launching arc, and the end load is an
// extra load beside the end pin. A grid of fewer than two entries throws.
std::pair<std::vector<double>, std::vector<double>> path_settings(const TimedPath& path,
                                                                  const std::map<std::string, KitCell>& library);

// Throws ct::Error naming every path delay past kPathBoundPct and every own
// lookup past kEstimateBoundPct, one line each, so that celltiming exits 1.
// Returns when every one is within its bound.
void check_path_results(const std::vector<PathResult>& results);

// Report of one kind and corner, and its CSV (path,kind,corner,input_edge,
// output_edge,slew_ns,load_pf,spice_ns,sta_ns,error_pct)
std::string path_report_text(const std::vector<PathResult>& results, const std::vector<std::string>& left_out,
                             const std::string& kind, const std::string& corner, const std::string& provenance);
std::string path_report_csv(const std::vector<PathResult>& results, const std::string& kind, const std::string& corner);

}  // namespace ct
