// One ngspice session a process, through libngspice's shared API. Models and netlist load once
// (ngSpice_Circ), and each point sets its whole state by alter and runs tran (ngSpice_Command).
#pragma once
#include <map>
#include <stdexcept>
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
  std::string error;          // simulator error lines, or "stopped at t=... of ..."
  Vectors vectors;
  double seconds = 0;         // wall time of this point
  double t_end = 0;           // last time point reached
};

// A deck that did not load; what() is the simulator's first error line. A worker ends on it: a
// load that failed once fails again.
struct LoadFailed : std::runtime_error {
  using std::runtime_error::runtime_error;
};

class Session {
 public:
  // the process's one session
  static Session& get();

  // whole deck, title first; a second load works but is slower, so workers load once
  // Throws LoadFailed. After a fatal error (ngspice's exit callback) every later load in the
  // process throws too: the shared library's state is not trusted again.
  void load(const std::vector<std::string>& deck_lines);

  // one point: alters, tran, vectors (through SendData), plot destroyed once read
  // Not converged, with the reason: an alter or tran that prints an error, a tran returning
  // non-zero, or a run stopping short of t_stop.
  RunResult run(const std::vector<std::string>& alters, const std::string& tran_command,
                double t_stop);

  // raw command, printed lines returned; an error line throws
  std::vector<std::string> command(const std::string& cmd);

  // version line, "ngspice-45 : ..."
  std::string version();

  int points_run() const { return points_run_; }
  bool loaded() const { return loaded_; }
  // the deck of the circuit loaded now, its lines joined by newlines; empty when none is
  const std::string& loaded_deck() const { return deck_; }

  // callbacks, public for the C trampolines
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
  std::string fatal_;                   // first error line of a load that ended in a fatal error
  bool loaded_ = false;
  std::string deck_;
  int points_run_ = 0;
};

// printed line that voids a run
bool is_error_line(const std::string& line);

}  // namespace decor::spice
