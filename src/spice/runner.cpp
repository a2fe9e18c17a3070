// ---------------------------------------------------------------------------
// runner.cpp - runs sessions in parallel, through the cache
// ---------------------------------------------------------------------------
#include "spice/runner.h"

#include <atomic>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <thread>

#include <fmt/format.h>

#include "core/types.h"

namespace ct {

namespace {

SessionResult run_one(const Session& session, const RunOptions& options, Cache* cache) {
  SessionResult result;
  try {
    if (cache) {
      result.key = cache->key(session.deck_text, session.run_folder, session_spiceinit);
      if (auto stored = cache->lookup(result.key)) {
        result.records = parse_ct_lines(*stored, session.expected_keys, session.expected_lines);
        if (session.check_records) session.check_records(result.records);
        result.ct_text = *stored;
        result.from_cache = true;
        result.ok = true;
        return result;
      }
    }
    const std::string key = result.key;
    result = run_session(session, options.simulator_command);
    result.key = key;
    if (!result.ok) return result;

    // Stored only once every check of the output passed
    try {
      if (session.check_records) session.check_records(result.records);
    } catch (const std::exception& error) {
      result.ok = false;
      result.failure = "session " + session.name + ": " + error.what() + " (log " + result.log_path + ")";
      return result;
    }
    if (cache) cache->store(key, result.ct_text);
  } catch (const std::exception& error) {
    result.ok = false;
    result.failure = "session " + session.name + ": " + error.what();
  }
  return result;
}

}  // namespace

std::vector<SessionResult> run_sessions(const std::vector<Session>& sessions, const RunOptions& options,
                                        Cache* cache) {
  std::vector<SessionResult> results(sessions.size());
  unsigned jobs = options.jobs ? options.jobs : std::thread::hardware_concurrency();
  if (jobs == 0) jobs = 1;
  if (jobs > sessions.size()) jobs = static_cast<unsigned>(sessions.size());

  // Each worker takes the next unstarted session
  // One line a finished session, so a log shows the sessions that overlapped
  std::atomic<std::size_t> next{0};
  std::mutex log_mutex;
  auto worker = [&] {
    for (std::size_t index = next++; index < sessions.size(); index = next++) {
      results[index] = run_one(sessions[index], options, cache);
      const SessionResult& result = results[index];
      std::lock_guard<std::mutex> lock(log_mutex);
      std::cout << fmt::format("session {} {}: {}\n", sessions[index].name,
                               result.from_cache ? "from cache" : fmt::format("{:.1f} s", result.seconds),
                               result.ok ? "ok" : "failed")
                << std::flush;
    }
  };
  std::vector<std::thread> workers;
  for (unsigned job = 0; job < jobs; ++job) workers.emplace_back(worker);
  for (std::thread& thread : workers) thread.join();
  return results;
}

}  // namespace ct
