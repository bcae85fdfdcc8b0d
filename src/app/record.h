// The committed record of the last release sign-off: signoff's report.json in a short markdown file,
// with the tree's stamp. decor record writes it; decor stamps reads it back.
#pragma once
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "app/stamp.h"

namespace decor::app {

// The record's text: the stamp, the run (configuration name, signoff version, --release,
// `report_path` and `written`, its UTC file time), the inputs, `verdict_line` (the last line that
// signoff printed) and each check's result and item counts. Throws std::runtime_error naming the key
// for a garbled report (a missing key, a wrong type, an unknown verdict or status, no check), and
// for a verdict line that does not start with report.json's verdict and configuration name.
std::string record_markdown(const nlohmann::ordered_json& report, const std::string& report_path,
                            const std::string& verdict_line, const Stamp& stamp, const std::string& written);

// One line a fault of the run's inputs under `root`: a file missing or changed since the run (its
// sha256 in report.json), no Liberty file, a Liberty file without a stamp line or with a stamp
// other than `tree`. Throws std::runtime_error for a garbled inputs table.
std::vector<std::string> input_faults(const nlohmann::ordered_json& report, const std::string& root,
                                      const Stamp& tree);

// sha256 of a file's bytes, in hex; throws std::runtime_error for a file that cannot be read
std::string sha256_file(const std::string& path);

// One line a fault of a committed record: missing, garbled (no stamp, run or verdict line, no check,
// an unparsed line, a check row that does not add up), another stamp than `tree`, another
// configuration than `release_name`, or a verdict other than SIGNOFF PASS or SIGNOFF OPEN.
std::vector<std::string> record_faults(const std::string& path, const std::string& release_name, const Stamp& tree);

// decor record: report.json (its inputs read under `root`) and the verdict line, the last line of
// `printed` (signoff's output of the same run), into the record at `out`; 1, writing nothing, for a
// garbled or missing report or output, or a fault of its inputs
int cmd_record(const std::string& report_path, const std::string& printed, const std::string& out,
               const std::string& root);

}  // namespace decor::app
