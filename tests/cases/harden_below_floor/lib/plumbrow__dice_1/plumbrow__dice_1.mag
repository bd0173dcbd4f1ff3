magic
tech sky130A
magscale 1 2
timestamp 1797509032
<< checkpaint >>
rect -1360 -960 2460 1900
rect -1260 -1260 1750 -960
rect -1170 -1286 1660 -1260
<< nwell >>
rect -100 300 1200 640
<< nmos >>
rect 90 0 120 148
rect 370 0 400 148
<< pmos >>
rect 90 400 120 548
rect 370 400 400 548
<< ndiff >>
rect 0 91 90 148
rect 0 57 28 91
rect 62 57 90 91
rect 0 0 90 57
rect 120 91 210 148
rect 120 57 148 91
rect 182 57 210 91
rect 120 0 210 57
rect 280 91 370 148
rect 280 57 308 91
rect 342 57 370 91
rect 280 0 370 57
rect 400 91 490 148
rect 400 57 428 91
rect 462 57 490 91
rect 400 0 490 57
<< pdiff >>
rect 0 491 90 548
rect 0 457 28 491
rect 62 457 90 491
rect 0 400 90 457
rect 120 491 210 548
rect 120 457 148 491
rect 182 457 210 491
rect 120 400 210 457
rect 280 491 370 548
rect 280 457 308 491
rect 342 457 370 491
rect 280 400 370 457
rect 400 491 490 548
rect 400 457 428 491
rect 462 457 490 491
rect 400 400 490 457
<< ndiffc >>
rect 28 57 62 91
rect 148 57 182 91
rect 308 57 342 91
rect 428 57 462 91
<< pdiffc >>
rect 28 457 62 491
rect 148 457 182 491
rect 308 457 342 491
rect 428 457 462 491
<< poly >>
rect 90 548 120 574
rect 370 548 400 574
rect 90 374 120 400
rect 370 374 400 400
rect 90 148 120 174
rect 370 148 400 174
rect 90 -26 120 0
rect 370 -26 400 0
<< locali >>
rect 28 491 62 508
rect 28 440 62 457
rect 148 491 182 508
rect 148 440 182 457
rect 308 491 342 508
rect 308 440 342 457
rect 428 491 462 508
rect 428 440 462 457
rect 28 91 62 108
rect 28 40 62 57
rect 148 91 182 108
rect 148 40 182 57
rect 308 91 342 108
rect 308 40 342 57
rect 428 91 462 108
rect 428 40 462 57
<< labels >>
rlabel locali 28 40 62 108 0 VGND
rlabel locali 148 40 182 108 0 X0
port 1 nsew
rlabel locali 308 40 342 108 0 VGND
rlabel locali 428 40 462 108 0 X2
port 2 nsew
rlabel locali 28 440 62 508 0 VPWR
rlabel locali 148 440 182 508 0 X1
port 3 nsew
rlabel locali 308 440 342 508 0 VPWR
rlabel locali 428 440 462 508 0 X3
port 4 nsew
<< end >>
