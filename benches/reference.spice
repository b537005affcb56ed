* Reference current, sunk by the filter from its source impedance
iref 0 ibias 10u
rref ibias 0 10meg
