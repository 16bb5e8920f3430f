* own deck: LevelUp, VDDL off after Y=1
@models@
@netlist@
VH iovdd 0 @vh@
VL vdd 0 pwl(0 @vl@ 100n @vl@ 110n 0)
VA i 0 pwl(0 @vl@ 100n @vl@ 110n 0)
XU vdd iovdd 0 i o sg13g2_LevelUp
CL o 0 19.6f
.tran 1u 20m 0 100u
.control
set num_threads=1
run
meas tran ih avg i(VH) from=19m to=20m
meas tran yend find v(o) at=20m
.endc
.end
