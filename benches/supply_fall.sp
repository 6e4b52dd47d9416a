minab trimmed at VDD 3.6 V, read after VDD has fallen to 3.0 V

.model minab_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/minab_trim.vvp"]
.include ip/minab_analog.spice
.include ip/minab.spice
* both ends of the supply range at every corner, whatever the corner's own vdd
.param supply_first=3.6 supply_second=3.0
.include benches/supply_move.inc
.end
