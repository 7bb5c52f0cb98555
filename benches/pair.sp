* soatune input pair operating point at code 16
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/input_pair.spice
.include ../ip/trim_bank.spice
.include ../ip/bias_mirror.spice
.include ../ip/precharge.spice
.include ../ip/sf_buffer.spice
.include ../ip/lna_core.spice
.include ../ip/lna.spice
.include ../board/board.spice
.param vdd=1.8

* SUPPLY AND REFERENCE
vdd vddb 0 dc {vdd} ac 1
xiref vddb irefb irefset vddb iref_source
iset irefset 0 50u

* TRIM CODE
xtrim b4 b3 b2 b1 b0 trim_drive code=16 level={vdd}

* BOARD AND TERMINATIONS
xboard rfp rfn outp outn b4 b3 b2 b1 b0 irefb vddb vddb lna_board
rsp rfp 0 50
rsn rfn 0 50
rload outp outn 100

.control
set num_threads=1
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

* HOLD DEVICES
* Their share of the output noise at code 16, with four bits off. The
* supply stands in as the noise input, since only output noise is used.
noise v(outp,outn) vdd lin 1 433.92meg 433.92meg 1
let total = onoise_spectrum^2
let hold = 0*total
let hold = hold + {onoise.m.xboard.xdut.xcore.xbankp.xh0.msky130_fd_pr__nfet_01v8}^2
let hold = hold + {onoise.m.xboard.xdut.xcore.xbankp.xh1.msky130_fd_pr__nfet_01v8}^2
let hold = hold + {onoise.m.xboard.xdut.xcore.xbankp.xh2.msky130_fd_pr__nfet_01v8}^2
let hold = hold + {onoise.m.xboard.xdut.xcore.xbankp.xh3.msky130_fd_pr__nfet_01v8}^2
let hold = hold + {onoise.m.xboard.xdut.xcore.xbankp.xh4.msky130_fd_pr__nfet_01v8}^2
let hold = hold + {onoise.m.xboard.xdut.xcore.xbankn.xh0.msky130_fd_pr__nfet_01v8}^2
let hold = hold + {onoise.m.xboard.xdut.xcore.xbankn.xh1.msky130_fd_pr__nfet_01v8}^2
let hold = hold + {onoise.m.xboard.xdut.xcore.xbankn.xh2.msky130_fd_pr__nfet_01v8}^2
let hold = hold + {onoise.m.xboard.xdut.xcore.xbankn.xh3.msky130_fd_pr__nfet_01v8}^2
let hold = hold + {onoise.m.xboard.xdut.xcore.xbankn.xh4.msky130_fd_pr__nfet_01v8}^2
let hold_noise_share_pct = 100*hold/total
print hold_noise_share_pct
.endc
.end
