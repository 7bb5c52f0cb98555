* SUPPLY, REFERENCE AND TRIM
* en and the board's reference switch together. The bench gives en itself.
vdd vddb 0 {vdd}
xiref vddb irefb irefset en iref_source
iset irefset 0 50u
xtrim b4 b3 b2 b1 b0 trim_drive code={code} level={vdd}

* AMPLIFIER ON THE BOARD
xboard rfp rfn outp outn b4 b3 b2 b1 b0 irefb vddb en lna_board lg={lg}

* SOURCE AND LOAD
* The tone runs from the start, so the amplifier wakes into it.
vdrivep drivep 0 dc 0 sin(0 {amplitude} 433.92meg)
vdriven driven 0 dc 0 sin(0 {-amplitude} 433.92meg)
rsourcep drivep rfp 50
rsourcen driven rfn 50
rload outp outn 100
