* Bench input: 0.6 V common mode through 100 ohm per side. The node sig carries the
* differential voltage (offset and signal) that the source applies.
.subckt rs_source inp inn sig
Vcm cm 0 0.6
Ep ep cm sig 0 0.5
En en cm sig 0 -0.5
Rp ep inp 100
Rn en inn 100
.ends rs_source
