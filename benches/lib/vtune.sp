* vtune where the tune loop locks on periph_tune at slow_cold, typical and fast_hot, keyed by vddh, for the benches
* that hold R_in's trim from a source instead of running the tune loop.
.param vtune_set = {vddh < 2.4 ? 1.72 : (vddh > 2.6 ? 1.20 : 1.50)}
