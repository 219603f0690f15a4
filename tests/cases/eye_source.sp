eye testbench source alone, its differential output in the bench's format
.include ../../tb/prbs.inc
.param bit_ps=500 amp_mv=10
.param start_ns={127 * bit_ps * 1e-3} stop_ns={254 * bit_ps * 1e-3 + 2}
.csparam bit_ps={bit_ps}
.csparam start_ns={start_ns}
.csparam stop_ns={stop_ns}

bsp srcp 0 v = {amp_mv * 5e-4} * (2 * v(prbs) - 1)
bsn srcn 0 v = {-amp_mv * 5e-4} * (2 * v(prbs) - 1)

.control
set num_threads=1
let tstop = stop_ns * 1e-9
tran 5p $&tstop 0 10p
wrdata eye.txt v(srcp)-v(srcn)
echo bit_ps $&bit_ps > eye.par
echo start_ns $&start_ns >> eye.par
echo bits 127 >> eye.par
.endc
.end
