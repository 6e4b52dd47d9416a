minab closed-loop steps of the input, 300 ohm and 150 pF load

.include ip/minab_analog.spice
.param supply_ac=0 input_ac=0
.include benches/fixed_code.inc

* step times and height, written by the model bench so that the model sees the same steps
.include step.inc

* reltol 1e-3 moves the 10 to 90% times by under 0.2% against 1e-4 at tt, ss_hot and ff_cold
.options reltol=1e-3

.control
set num_threads=1
save v(out)

* half a step down from mid supply, then a whole step up and a whole step down about mid supply
let mid = @vsource[dc]
let low = mid - step_height/2
let high = mid + step_height/2
let first = step_first
let first_end = first + step_ramp
let up = first + step_spacing
let up_end = up + step_ramp
let down = up + step_spacing
let down_end = down + step_ramp
let stop = down + step_spacing
alter @vsource[pwl] = [ 0 $&mid $&first $&mid $&first_end $&low $&up $&low $&up_end $&high $&down $&high $&down_end $&low ]

* from newton at the resting equilibrium, largest step a hundredth of the spacing
let largest = step_spacing/100
tran 5n $&stop 0 $&largest
wrdata step_out.txt v(out)
.endc
.end
