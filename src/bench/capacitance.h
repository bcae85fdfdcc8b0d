// Pin capacitance: the charge the pin's source delivers during its ramp, over the swing, rise and
// fall separately.
#pragma once
#include <string>
#include <vector>

#include "bench/common.h"

namespace decor::bench {

// Rise and fall capacitance of the arc's pin, in farads. Empty on success, else the reason.
std::string capacitance_entry(const Ctx& c, const config::ArcDecl& a, double& c_rise, double& c_fall);

bool capacitance(const Ctx& c, const config::ArcDecl& a, liberty::Pin& pin,
                 std::vector<ArcFailure>& failures);

}  // namespace decor::bench
