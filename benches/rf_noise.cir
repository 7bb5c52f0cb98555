* SUPPLY, REFERENCE AND TRIM
vdd vddb 0 {vdd}
xiref vddb irefb irefset vddb iref_source
iset irefset 0 50u
xtrim b4 b3 b2 b1 b0 trim_drive code={code} level={vdd}

* AMPLIFIER ON THE BOARD
xboard rfp rfn outp outn b4 b3 b2 b1 b0 irefb vddb vddb lna_board lg={lg}

* SOURCE AND LOAD
* The source resistors are held at 290 K. The load is noiseless so that the
* figure is that of the amplifier and board alone.
vsource drivep 0 dc 0 ac 1
esource driven 0 drivep 0 -1
rsourcep drivep rfp 50 dtemp={source_dtemp}
rsourcen driven rfn 50 dtemp={source_dtemp}
rload outp outn 100 noisy=0

.control
set num_threads=1
set wr_singlescale

* OUTPUT LEVEL WITHOUT PORTS
op
wrdata noise_op v(outp) v(outn) v(xboard.iref) v(vddb)

* TOTAL NOISE
noise v(outp,outn) vsource lin 1 433.92meg 433.92meg 1
let total = onoise_spectrum^2
wrdata noise_total total

* AMPLIFIER NOISE ALONE
setplot const
alter rsourcep noisy=0
alter rsourcen noisy=0
noise v(outp,outn) vsource lin 1 433.92meg 433.92meg
let amplifier = onoise_spectrum^2
wrdata noise_amplifier amplifier
.endc
