// ----------------------------------------------------------------------
// power.hpp: internal energy of one switching event
// ----------------------------------------------------------------------
#pragma once

namespace olct {

// Supply charge times VDD, less the leakage energy over the window, less
// the load's C V^2 when the output rises. The supply never charges the
// load on a falling output, so nothing is taken off there. charge is the
// charge VPWR delivered (C), leakage the mean leakage power (W) of the
// states before and after the event. Throws std::invalid_argument on a
// negative or non-finite argument other than the result.
double internal_energy(double charge, double vdd, double leakage, double window, double load, bool output_rises);

}  // namespace olct
