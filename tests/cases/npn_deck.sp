Flattening case: two levels, ports renamed, a comment and a continuation
.subckt bias d vss
XQ3 d d vss vss npn13G2 Nx=1   ; diode
.ends bias
.subckt pair inp inn out vss
* input pair
XQ1 c1 inp tail vss npn13G2
+ Nx=1
XQ2 out inn tail vss npn13G2 Nx=1
XBIAS d vss bias
.ends pair
XDUT inp inn out 0 pair
.control
op
.endc
.end
