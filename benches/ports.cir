* SUPPLY, REFERENCE AND TRIM
vdd vddb 0 {vdd}
xiref vddb irefb irefset vddb iref_source
iset irefset 0 50u
xtrim b4 b3 b2 b1 b0 trim_drive code={code} level={vdd}

* AMPLIFIER ON THE BOARD
xboard rfp rfn outp outn b4 b3 b2 b1 b0 irefb vddb vddb lna_board lg={lg}

* PORTS
* The output ports sit behind bench DC blocks because a port also loads its
* node through z0 at DC and would pull the follower bias. The blocks are
* 10 nF so that they stay transparent down to 10 MHz (1.6 ohm).
v1 rfp 0 dc 0 ac 1 portnum 1 z0 50
v2 rfn 0 dc 0 ac 1 portnum 2 z0 50
cblockp outp port3 10n
cblockn outn port4 10n
v3 port3 0 dc 0 ac 1 portnum 3 z0 50
v4 port4 0 dc 0 ac 1 portnum 4 z0 50
