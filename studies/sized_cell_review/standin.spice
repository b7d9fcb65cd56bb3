* standin.spice : bench stand-in of the review, with a third cascode line

* As benches/standin.spice, and a line vcascr of its own for the reference
* cascode of the fix variant, driven the same way.
.subckt bias_standin iref vcasc vcasco
Iref   0      iref   {iref_ua*1e-6}
Eline  vline  0      iref 0 1
Vshift vbias  vline  {vcasc_shift}
Rcasc  vbias  vcasc  {r_bias}
Rcasco vbias  vcasco {r_bias}
.ends bias_standin

.subckt bias_standin3 iref vcasc vcasco vcascr
Iref   0      iref   {iref_ua*1e-6}
Eline  vline  0      iref 0 1
Vshift vbias  vline  {vcasc_shift}
Rcasc  vbias  vcasc  {r_bias}
Rcasco vbias  vcasco {r_bias}
Rcascr vbias  vcascr {r_bias}
.ends bias_standin3
