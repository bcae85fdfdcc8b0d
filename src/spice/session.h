// One ngspice session through libngspice's shared API (architecture section 2, step 2).
// A process holds one session: models and netlist loaded once (ngSpice_Circ); each point sets its
// whole state by alter and runs tran (ngSpice_Command); vectors arrive through SendData; the plot is
// destroyed after each point; convergence is checked on every point.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace decor::spice {

struct Vectors {
  std::map<std::string, std::vector<double>> v;   // lower-case names; "time" included
  const std::vector<double>& at(const std::string& name) const;   // throws naming it when absent
  bool has(const std::string& name) const { return v.count(name) != 0; }
};

struct RunResult {
  bool converged = false;
  std::string error;          // why not: the simulator's error lines, or "stopped at t=... of ..."
  Vectors vectors;
  double seconds = 0;         // simulator wall time of this point
  double t_end = 0;           // last time point reached
};

class Session {
 public:
  // The process's one session (ngSpice_Init is called once).
  static Session& get();

  // Loads the circuit (every line of the deck, the title first). Throws std::runtime_error with the
  // simulator's messages when the load fails. A second load in one process is allowed (tests) but is
  // slower; workers load once.
  void load(const std::vector<std::string>& deck_lines);

  // Runs one point: the alter commands, then `tran_command` (ending at t_stop), then reads the
  // vectors and destroys the plot. An alter or tran that prints an error, a tran that returns
  // non-zero, or a run that does not reach t_stop gives converged = false with the reason.
  RunResult run(const std::vector<std::string>& alters, const std::string& tran_command,
                double t_stop);

  // A raw command; returns the lines it printed. Throws when it reports an error.
  std::vector<std::string> command(const std::string& cmd);

  // ngspice's version line ("ngspice-45 : Circuit level simulation program").
  std::string version();

  int points_run() const { return points_run_; }
  bool loaded() const { return loaded_; }

  // Callbacks (public for the C trampolines).
  void on_char(const char* line);
  void on_init_data(void* info);
  void on_data(void* values, int count);
  void on_exit(int status, bool unload, bool quit);

 private:
  Session();
  std::vector<std::string> lines_;      // SendChar lines since the last reset
  std::vector<std::string> names_;      // vector names of the current plot
  std::map<std::string, std::vector<double>> data_;
  bool exited_ = false;
  bool loaded_ = false;
  int points_run_ = 0;
};

// True when a line the simulator printed reports an error that voids a run.
bool is_error_line(const std::string& line);

}  // namespace decor::spice
