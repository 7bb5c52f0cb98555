* soatune input pair operating point at code 16
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/input_pair.spice
.include ../ip/trim_bank.spice
.include ../ip/bias_mirror.spice
.include ../ip/sf_buffer.spice
.include ../ip/lna_core.spice
.include ../ip/lna.spice
.include ../board/board.spice
.param vdd=1.8

* SUPPLY AND REFERENCE
vdd vddb 0 {vdd}
xiref vddb irefb irefset iref_source
iset irefset 0 50u

* TRIM CODE
xtrim b4 b3 b2 b1 b0 trim_drive code=16 level={vdd}

* BOARD AND TERMINATIONS
xboard rfp rfn outp outn b4 b3 b2 b1 b0 irefb vddb lna_board
rsp rfp 0 50
rsn rfn 0 50
rload outp outn 100

.control
set num_threads=1
save xboard.inp xboard.srcp xboard.iref v.xboard.vmsp#branch
op

* M1 OF THE P SIDE
* BSIM4 reports cgs and cgd as signed transcapacitances without the
* overlap, so the sign is flipped and cgso and cgdo are added back.
let m1_gm_ms = 1e3*(@m.xboard.xdut.xcore.xpair.xm1pa.msky130_fd_pr__nfet_01v8[gm] + @m.xboard.xdut.xcore.xpair.xm1pb.msky130_fd_pr__nfet_01v8[gm])
let cgs_a = -@m.xboard.xdut.xcore.xpair.xm1pa.msky130_fd_pr__nfet_01v8[cgs] + @m.xboard.xdut.xcore.xpair.xm1pa.msky130_fd_pr__nfet_01v8[cgso]
let cgs_b = -@m.xboard.xdut.xcore.xpair.xm1pb.msky130_fd_pr__nfet_01v8[cgs] + @m.xboard.xdut.xcore.xpair.xm1pb.msky130_fd_pr__nfet_01v8[cgso]
let cgd_a = -@m.xboard.xdut.xcore.xpair.xm1pa.msky130_fd_pr__nfet_01v8[cgd] + @m.xboard.xdut.xcore.xpair.xm1pa.msky130_fd_pr__nfet_01v8[cgdo]
let cgd_b = -@m.xboard.xdut.xcore.xpair.xm1pb.msky130_fd_pr__nfet_01v8[cgd] + @m.xboard.xdut.xcore.xpair.xm1pb.msky130_fd_pr__nfet_01v8[cgdo]
let m1_cgs_ff = 1e15*(cgs_a + cgs_b)
let m1_cgd_ff = 1e15*(cgd_a + cgd_b)
let m1_id_ma = 1e3*v.xboard.vmsp#branch
let iref_pin_v = v(xboard.iref)

print m1_gm_ms
print m1_cgs_ff
print m1_cgd_ff
print m1_id_ma
print iref_pin_v
.endc
.end
