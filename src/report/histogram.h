// ---------------------------------------------------------------------------
// histogram.h - error histograms in text and PNG
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <utility>
#include <vector>

namespace ct {

// Bin edges for signed errors against the kit, in percent
inline const std::vector<double> default_error_edges_pct = {-30, -25, -20, -15, -10, -5, 0,
                                                            5,   10,  15,  20,  25,  30};

// Bin edges for signed path errors in percent; the bound is 10%
inline const std::vector<double> path_error_edges_pct = {-10, -8, -6, -4, -2, 0, 2, 4, 6, 8, 10};

// Bin edges for signed errors at the unseen points, as a share of the bound
// (5% or 2 ps, the larger); a delay can be near zero or negative there, so
// a percentage of ngspice would not bin
inline const std::vector<double> unseen_error_edges_share = {-1, -0.8, -0.6, -0.4, -0.2, 0, 0.2, 0.4, 0.6, 0.8, 1};
inline const std::vector<double> constraint_direct_edges_ps = {-5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5};
inline const std::vector<double> constraint_kit_edges_ps = {-100, -50, -25, -10, -5, 0, 5, 10, 25, 50, 100};

// Bin i holds edges[i] <= value < edges[i + 1]
struct Histogram {
  std::vector<double> edges;        // strictly increasing
  std::vector<std::size_t> counts;  // edges.size() - 1
  std::size_t below = 0;            // value < edges.front()
  std::size_t above = 0;            // value >= edges.back()
  std::size_t total() const;
};

// Fewer than two edges, edges not strictly increasing or a non-finite
// value throws ct::Error
Histogram bin_values(const std::vector<double>& values, const std::vector<double>& edges);

// Signed error in percent, 100 * (own_ps - kit_ps) / kit_ps, one per row of
// signoff's reference CSV (cell,arc,timing_type,table,index,own_ps,kit_ps).
// A bad header, row or number, a kit_ps of 0 or no rows throws ct::Error
// naming the file and line.
std::vector<double> read_reference_errors_pct(const std::string& csv_path);

// Signed path error in percent, 100 * (sta_ns - spice_ns) / spice_ns, one per
// row of a `celltiming paths` CSV (path,kind,corner,input_edge,output_edge,
// slew_ns,load_pf,spice_ns,sta_ns,error_pct). A bad header, row or number, a
// spice_ns that is not positive or no rows throws ct::Error naming the file
// and line.
std::vector<double> read_path_errors_pct(const std::string& csv_path);

// Signed error as a share of the bound, (table_ns - direct_ns) / allowed_ns,
// of the unseen checks that judged the written tables (each pin pair's last
// unseen round) of every cell database (build/db/KIND/CORNER/*.json) in the
// folder. No database, a database that
// does not read, a bound that is not positive or no unseen check throws
// ct::Error.
std::vector<double> read_unseen_errors_share(const std::string& db_folder);

// Signed error in ps of every constraint table at its judging pairs,
// 1000 * (table_ns - direct_ns), over the flop databases of the folder;
// databases without constraint tables are passed over. No database, one
// that does not read, or no judging pair in all of them throws ct::Error.
std::vector<double> read_constraint_direct_errors_ps(const std::string& db_folder);

// Signed error in ps of every constraint table entry that the kit's table
// of the corner also holds, 1000 * (own - kit); no such entry in any
// database throws ct::Error, as above.
std::vector<double> read_constraint_kit_errors_ps(const std::string& db_folder);

// Named histograms side by side, in the order given
using HistogramColumns = std::vector<std::pair<std::string, Histogram>>;

// Title line, column names, one row per bin, then below, above and total.
// Columns with differing edges throw.
std::string text_histograms(const std::string& title, const HistogramColumns& columns);

// Writes NAME.dat and NAME.gp beside NAME.png and runs gnuplot on them. A
// missing gnuplot, a failed run or no PNG afterwards throws.
void plot_histograms_png(const std::string& title, const HistogramColumns& columns,
                         const std::string& png_path);

}  // namespace ct
