// ----------------------------------------------------------------------
// power.hpp: internal energy of one switching event
// ----------------------------------------------------------------------
#pragma once

namespace olct {

// Supply charge times VDD, less the leakage energy over the window, less
// the load's C V^2 when the output rises. The supply never charges the
// load on a falling output, so nothing is taken off there. charge is the
// charge VPWR delivered (C), leakage the mean leakage power (W) of the
// states before and after the event. The charge may be negative (a fast
// input on a small load returns charge to VPWR through the gate overlap).
// Throws std::invalid_argument on a non-finite argument or on a negative
// one other than the charge.
double internal_energy(double charge, double vdd, double leakage, double window, double load, bool output_rises);

}  // namespace olct
