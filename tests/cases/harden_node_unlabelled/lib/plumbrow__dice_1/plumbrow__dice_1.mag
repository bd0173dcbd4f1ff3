magic
tech sky130A
magscale 1 2
timestamp 1797509033
<< checkpaint >>
rect -1360 -960 2460 1900
rect -1260 -1260 2030 -960
rect -1170 -1286 1940 -1260
<< nwell >>
rect -100 300 1200 640
<< nmos >>
rect 90 0 120 148
rect 650 0 680 148
<< pmos >>
rect 370 400 400 548
rect 930 400 960 548
<< ndiff >>
rect 0 91 90 148
rect 0 57 28 91
rect 62 57 90 91
rect 0 0 90 57
rect 120 91 210 148
rect 120 57 148 91
rect 182 57 210 91
rect 120 0 210 57
rect 560 91 650 148
rect 560 57 588 91
rect 622 57 650 91
rect 560 0 650 57
rect 680 91 770 148
rect 680 57 708 91
rect 742 57 770 91
rect 680 0 770 57
<< pdiff >>
rect 280 491 370 548
rect 280 457 308 491
rect 342 457 370 491
rect 280 400 370 457
rect 400 491 490 548
rect 400 457 428 491
rect 462 457 490 491
rect 400 400 490 457
rect 840 491 930 548
rect 840 457 868 491
rect 902 457 930 491
rect 840 400 930 457
rect 960 491 1050 548
rect 960 457 988 491
rect 1022 457 1050 491
rect 960 400 1050 457
<< ndiffc >>
rect 28 57 62 91
rect 148 57 182 91
rect 588 57 622 91
rect 708 57 742 91
<< pdiffc >>
rect 308 457 342 491
rect 428 457 462 491
rect 868 457 902 491
rect 988 457 1022 491
<< poly >>
rect 370 548 400 574
rect 930 548 960 574
rect 370 374 400 400
rect 930 374 960 400
rect 90 148 120 174
rect 650 148 680 174
rect 90 -26 120 0
rect 650 -26 680 0
<< locali >>
rect 308 491 342 508
rect 308 440 342 457
rect 428 491 462 508
rect 428 440 462 457
rect 868 491 902 508
rect 868 440 902 457
rect 988 491 1022 508
rect 988 440 1022 457
rect 28 91 62 108
rect 28 40 62 57
rect 148 91 182 108
rect 148 40 182 57
rect 588 91 622 108
rect 588 40 622 57
rect 708 91 742 108
rect 708 40 742 57
<< labels >>
rlabel locali 28 40 62 108 0 VGND
rlabel locali 148 40 182 108 0 X0
port 1 nsew
rlabel locali 588 40 622 108 0 VGND
rlabel locali 708 40 742 108 0 X2
port 2 nsew
rlabel locali 308 440 342 508 0 VPWR
rlabel locali 428 440 462 508 0 X1
port 3 nsew
rlabel locali 868 440 902 508 0 VPWR
<< end >>
