* own deck: @cell@ (@kgate@-gated keeper), VDDH up in 10 ns with VDDL off
@models@
@netlist@
VH h 0 pwl(0 0 100n 0 110n @vh@)
VL l 0 0
VA a 0 0
VE e 0 0
XU a e y l h 0 @cell@
CL y 0 19.6f
.tran 10p 410n 0 20p
.control
set num_threads=1
run
let d = v(h) - v(y)
meas tran dmax max d from=105n to=410n
.endc
.end
