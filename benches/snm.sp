Hokrel bitcell noise margins
* ==============================================================================
* snm.sp - bitcell read and hold noise margins, write margin
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and sweep
* ------------------------------------------------------------------------------
* S runs from -1 to 1 and sets the rotated coordinate u = vdd*S/sqrt(2), so
* every cell below follows one DC sweep.
VDD   VDD  0  {vdd}
VWL   WL   0  {vdd}
VS    S    0  0

* ------------------------------------------------------------------------------
* Butterfly halves
* ------------------------------------------------------------------------------
* Each pair forces one storage node from the other, Q - QB = vdd*S, so the
* free half-cell traces its transfer curve along the rotated axis. The forcing
* sources reach the inner nets by name, so the cell is simulated unchanged.
XRA   VDD VDD WL VDD 0 hokrel_bitcell
XRB   VDD VDD WL VDD 0 hokrel_bitcell
BRA   xra.q   0  V = v(xra.qb) + {vdd}*v(s)
BRB   xrb.qb  0  V = v(xrb.q) - {vdd}*v(s)

XHA   VDD VDD 0  VDD 0 hokrel_bitcell
XHB   VDD VDD 0  VDD 0 hokrel_bitcell
BHA   xha.q   0  V = v(xha.qb) + {vdd}*v(s)
BHB   xhb.qb  0  V = v(xhb.q) - {vdd}*v(s)

* ------------------------------------------------------------------------------
* Write trip
* ------------------------------------------------------------------------------
* BL falls from vdd to 0 across the sweep against a stored 1. The DC sweep
* carries the state from point to point, so Q holds until the cell flips.
XW    BLW VDD WL VDD 0 hokrel_bitcell
BBLW  BLW 0  V = {vdd}*(1 - v(s))/2
.nodeset v(xw.q)={vdd} v(xw.qb)=0

* ------------------------------------------------------------------------------
* Margins
* ------------------------------------------------------------------------------
* The gap between the half-cell curves along the 45 degree diagonal is the
* diagonal of the square, so a side is half the gap in Q + QB. S < 0 holds one
* lobe and S > 0 the other. Beyond the stable points the gap takes the sign of
* the far lobe, so it never reaches either maximum.
.control
set num_threads=1
dc VS -1 1 1m

let read_gap = (v(xra.q) + v(xra.qb) - v(xrb.q) - v(xrb.qb)) / 2
let hold_gap = (v(xha.q) + v(xha.qb) - v(xhb.q) - v(xhb.qb)) / 2
let left = v(s) lt 0
let right = v(s) gt 0

let read_left = vecmax(read_gap * left)
let read_right = vecmax(-read_gap * right)
let hold_left = vecmax(hold_gap * left)
let hold_right = vecmax(-hold_gap * right)
if read_left < read_right
  let read_snm_mv = 1000 * read_left
else
  let read_snm_mv = 1000 * read_right
end
if hold_left < hold_right
  let hold_snm_mv = 1000 * hold_left
else
  let hold_snm_mv = 1000 * hold_right
end

* highest BL on the sweep that has the cell flipped, 0 if it never flips
let flipped = v(xw.q) lt v(xw.qb)
let write_margin_mv = 1000 * vecmax(v(blw) * flipped)
print read_snm_mv hold_snm_mv write_margin_mv
.endc

.end
