r2r_opamp input-referred noise
* ============================================================================
* noise.sp   input-referred noise density of the follower
* ============================================================================

* Supplies and input
vdd    vdd  0  dc {vdd}    ac 0  pwl(0 0 10u {vdd})
vss    vss  0  dc 0        ac 0
vin    inp  0  dc {vdd/2}  ac 1  pwl(0 0 20u 0 50u {vdd/2})

* Op amp, trim code 4
xdut   vdd vss inp out out vss vss vdd  r2r_opamp
cl     out  0  5p

* The operating point must be the state that a supply ramp reaches. Where the
* nodesets at 0 V do not lead to it, they are filled in from a power-up
* transient, through which the input is held at 0 V and then moved to its
* level.
.include "$ROOT/benches/follower_nodes.inc"

* Gear integration is used because the trapezoidal rule stalls on the fold
* nodes during power-up, and a shunt of 1 TOhm on every node keeps the power-up
* from stalling on a fold node of the extracted netlist. KLU is left out of the
* options, because ngspice runs a noise analysis on its own sparse solver only.
.option method=gear reltol=1e-4 rshunt=1e12

.control
* operating point
* A current switch counts as conducting when its mirror gate (SWN, SWP) lies
* within 0.1 V of the reference diode of its type (VBN0, VBP0). The nodesets
* start at 0 V. Where the operating point from them is not the normal state,
* the follower is powered up and the nodesets are taken from the end of the
* ramp.
op
let start_mv = 1000 * (v(out) - v(inp))
let start_n = v(xdut.swn) - v(xdut.vbn0)
let start_p = v(xdut.vbp0) - v(xdut.swp)
if (abs(start_mv) gt 50) or ((start_n gt -0.1) and (start_p gt -0.1))
  echo "operating point from the nodesets is not the normal state, so the follower is powered up"
  tran 100n 60u uic
  let last = length(time) - 1
  foreach net vbn0 vbp0 vr su su1 su2 vb2 vb3 x2 x3 tailn tailp dn1 dn2 dp1 dp2 sn1 sn2 sp1 sp2 a b l1 l2 vbp vbn p1 n1 swn swp s0 s1 s2 vs3
    let settled = v(xdut.$net)[last]
    alterparam ns_$net = $&settled
  end
  reset
  op
end
let follower_mv = 1000 * (v(out) - v(inp))
let switch_n = v(xdut.swn) - v(xdut.vbn0)
let switch_p = v(xdut.vbp0) - v(xdut.swp)
print follower_mv switch_n switch_p
if (abs(follower_mv) gt 50) or ((switch_n gt -0.1) and (switch_p gt -0.1))
  echo "operating point is not the normal state, so no noise is measured"
else
  * density
  * The whole spectrum goes to density.txt, in V/rtHz, for make check-noise
  * and the datasheet. 100 kHz lies on the grid of 20 points a decade from
  * 10 Hz, so the figure is read at its index and not interpolated. The
  * spectrum is taken as the plot before the integrated noise, which is
  * current after the analysis, and not by its name, because a power-up
  * shifts the numbers of the plots.
  noise v(out) vin dec 20 10 10meg
  setplot previous
  set wr_singlescale
  set wr_vecnames
  wrdata density.txt inoise_spectrum
  let at_100k = 80
  let en_hz = frequency[at_100k]
  if abs(en_hz - 1e5) gt 1
    echo "the noise grid has no point at 100 kHz, so no density is given"
  else
    let en_nv = 1e9 * inoise_spectrum[at_100k]
    print en_nv
  end
end
.endc

.end
