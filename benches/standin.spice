* standin.spice : bench stand-in for the reference and the cascode-line bias

* Until the reference exists, every bench feeds rampsink through this one
* subcircuit. The reference current is ideal, and each cascode line follows
* the gate line by a fixed shift through the output resistance of the
* low-voltage bias branch to come. Its values are the .param lines of
* build/netlist/bench_bias.spice, written from the spec point.
.subckt bias_standin iref vcasc vcasco
Iref   0      iref   {iref_ua*1e-6}
Eline  vline  0      iref 0 1
Vshift vbias  vline  {vcasc_shift}
Rcasc  vbias  vcasc  {r_bias}
Rcasco vbias  vcasco {r_bias}
.ends bias_standin
