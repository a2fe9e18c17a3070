// ---------------------------------------------------------------------------
// merge_command.cpp - the celltiming merge subcommand
// ---------------------------------------------------------------------------
#include "liberty/merge_command.h"

#include <iostream>
#include <memory>

#include "core/provenance.h"
#include "liberty/merge.h"

namespace ct {

namespace {

// The command as typed, for the provenance comment
std::string command_text(const MergeRequest& request, bool pending_given) {
  std::string text = "celltiming merge --kind " + request.kind + " --corner " + request.corner;
  if (pending_given) text += " --pending " + request.pending_path;
  if (!request.library_name.empty()) text += " --name " + request.library_name;
  text += " --db " + request.database_folder;
  text += " -o " + request.output_path;
  for (const auto& path : request.input_paths) text += " " + path;
  return text;
}

}  // namespace

void add_merge_subcommand(CLI::App& app) {
  auto request = std::make_shared<MergeRequest>();
  CLI::App* merge = app.add_subcommand("merge", "Merge one-cell Liberty files into one library");
  merge->add_option("--kind", request->kind, "Kind of library, part of the default name")
      ->required();
  merge->add_option("--corner", request->corner, "Corner name, e.g. tt_025C_1v80")->required();
  merge->add_option("--pending", request->pending_path, "Pending file, e.g. signoff/pending");
  merge->add_option("--db", request->database_folder, "Database folder of the inputs, e.g. build/db/rc/tt_025C_1v80")
      ->required();
  merge->add_option("--name", request->library_name, "Library name");
  merge->add_option("-o,--output", request->output_path, "Merged Liberty file")->required();
  merge->add_option("libraries", request->input_paths, "One-cell Liberty files")->required();
  merge->callback([request, merge]() {
    bool pending_given = merge->count("--pending") > 0;
    request->provenance = run_provenance(command_text(*request, pending_given));
    MergeResult result = merge_liberty_files(*request);
    std::cout << result.message << "\n";
  });
}

}  // namespace ct
