.include benches/fixture.inc

* awake
vpowerdown PD 0 0

xdut VDD 0 VSSO VDDD VIN REF OUT IREF D4 D3 D2 D1 D0 DONE CMP READY PD minab_analog
ccompare CMP 0 5f
cready READY 0 5f

.include benches/operating_point.inc
