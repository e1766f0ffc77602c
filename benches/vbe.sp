Emitter voltage of a unit pnpMPA at 1 uA
* ----------------------------------------------------------------------------
* vbe.sp   Unit pnpMPA emitter voltage at 1 uA
* ----------------------------------------------------------------------------

Vdd   vdd 0 {vdd}
Iq    vdd emitter 1u
XQ1   0 0 emitter pnpMPA a=2p p=6u

.control
set num_threads=1
op
let vbe_mv = 1000 * v(emitter)
print vbe_mv
.endc

.end
