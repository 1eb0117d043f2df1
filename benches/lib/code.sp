* Default boost code, chosen by the worst corner's bandwidth. Code 5 puts its zero (0.35 GHz at tt) well
* below the TIA load pole (0.85 GHz), because the peaking it adds is what holds 1.7 GHz at ss_hot against the
* input and limiter poles. Code 2, the zero nearest the load pole, gives 1.45 GHz at ss_hot.
.param default_code = 5
.func code_bit(code, bit) {floor(code/pow(2, bit)) - 2*floor(code/pow(2, bit + 1))}

* Reference limiter's tail word that reset leaves, rtl/rx_ctrl.sv SWING_RESET
.param swing_reset = 181
