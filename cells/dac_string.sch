v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_string: 45 x 20 mV res_xhigh_po string from VREF (0.9 V) to VSS} 0 -260 0 0 0.5 0.5 {}
T {Tap k = k x VREF/45 = k x 20 mV; t0 = vss, t45 = vref. Unit W=0.69 L=12.5: 39.4 kOhm at tt (33.5k ff, 45.3k ss),} 0 -200 0 0 0.25 0.25 {}
T {0.51 uA from VREF. All units equal and in one string, so a process or temperature shift of the sheet} 0 -178 0 0 0.25 0.25 {}
T {resistance moves no tap; only unit mismatch does. Body of every unit on vss (the well under the poly).} 0 -156 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 6 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -200 46 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -200 86 0 0 {name=p3 lab=t1}
C {devices/opin.sym} -200 126 0 0 {name=p4 lab=t2}
C {devices/opin.sym} -200 166 0 0 {name=p5 lab=t3}
C {devices/opin.sym} -200 206 0 0 {name=p6 lab=t4}
C {devices/opin.sym} -200 246 0 0 {name=p7 lab=t5}
C {devices/opin.sym} -200 286 0 0 {name=p8 lab=t6}
C {devices/opin.sym} -200 326 0 0 {name=p9 lab=t7}
C {devices/opin.sym} -200 366 0 0 {name=p10 lab=t8}
C {devices/opin.sym} -200 406 0 0 {name=p11 lab=t9}
C {devices/opin.sym} -200 446 0 0 {name=p12 lab=t10}
C {devices/opin.sym} -200 486 0 0 {name=p13 lab=t11}
C {devices/opin.sym} -200 526 0 0 {name=p14 lab=t12}
C {devices/opin.sym} -200 566 0 0 {name=p15 lab=t13}
C {devices/opin.sym} -200 606 0 0 {name=p16 lab=t14}
C {devices/opin.sym} -200 646 0 0 {name=p17 lab=t15}
C {devices/opin.sym} -200 686 0 0 {name=p18 lab=t16}
C {devices/opin.sym} -200 726 0 0 {name=p19 lab=t17}
C {devices/opin.sym} -200 766 0 0 {name=p20 lab=t18}
C {devices/opin.sym} -200 806 0 0 {name=p21 lab=t19}
C {devices/opin.sym} -200 846 0 0 {name=p22 lab=t20}
C {devices/opin.sym} -200 886 0 0 {name=p23 lab=t21}
C {devices/opin.sym} -200 926 0 0 {name=p24 lab=t22}
C {devices/opin.sym} -200 966 0 0 {name=p25 lab=t23}
C {devices/opin.sym} -200 1006 0 0 {name=p26 lab=t24}
C {devices/opin.sym} -200 1046 0 0 {name=p27 lab=t25}
C {devices/opin.sym} -200 1086 0 0 {name=p28 lab=t26}
C {devices/opin.sym} -200 1126 0 0 {name=p29 lab=t27}
C {devices/opin.sym} -200 1166 0 0 {name=p30 lab=t28}
C {devices/opin.sym} -200 1206 0 0 {name=p31 lab=t29}
C {devices/opin.sym} -200 1246 0 0 {name=p32 lab=t30}
C {devices/opin.sym} -200 1286 0 0 {name=p33 lab=t31}
C {devices/opin.sym} -200 1326 0 0 {name=p34 lab=t32}
C {devices/opin.sym} -200 1366 0 0 {name=p35 lab=t33}
C {devices/opin.sym} -200 1406 0 0 {name=p36 lab=t34}
C {devices/opin.sym} -200 1446 0 0 {name=p37 lab=t35}
C {devices/opin.sym} -200 1486 0 0 {name=p38 lab=t36}
C {devices/opin.sym} -200 1526 0 0 {name=p39 lab=t37}
C {devices/opin.sym} -200 1566 0 0 {name=p40 lab=t38}
C {devices/opin.sym} -200 1606 0 0 {name=p41 lab=t39}
C {devices/opin.sym} -200 1646 0 0 {name=p42 lab=t40}
C {devices/opin.sym} -200 1686 0 0 {name=p43 lab=t41}
C {devices/opin.sym} -200 1726 0 0 {name=p44 lab=t42}
C {devices/opin.sym} -200 1766 0 0 {name=p45 lab=t43}
C {devices/opin.sym} -200 1806 0 0 {name=p46 lab=t44}
C {sky130_fd_pr/res_xhigh_po.sym} 120 6 0 0 {name=R1 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -24 0 1 {name=l1 lab=t1}
C {devices/lab_pin.sym} 120 36 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 100 6 0 0 {name=l3 lab=vss}
T {unit 1: t0..t1; 0.69 um wide (kit width) for matching} 250 -24 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 6 0 0 {name=R2 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -24 0 1 {name=l4 lab=t2}
C {devices/lab_pin.sym} 420 36 0 1 {name=l5 lab=t1}
C {devices/lab_pin.sym} 400 6 0 0 {name=l6 lab=vss}
T {unit 2} 550 -24 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 6 0 0 {name=R3 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -24 0 1 {name=l7 lab=t3}
C {devices/lab_pin.sym} 720 36 0 1 {name=l8 lab=t2}
C {devices/lab_pin.sym} 700 6 0 0 {name=l9 lab=vss}
T {unit 3} 850 -24 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 6 0 0 {name=R4 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -24 0 1 {name=l10 lab=t4}
C {devices/lab_pin.sym} 1020 36 0 1 {name=l11 lab=t3}
C {devices/lab_pin.sym} 1000 6 0 0 {name=l12 lab=vss}
T {unit 4} 1150 -24 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 6 0 0 {name=R5 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -24 0 1 {name=l13 lab=t5}
C {devices/lab_pin.sym} 1320 36 0 1 {name=l14 lab=t4}
C {devices/lab_pin.sym} 1300 6 0 0 {name=l15 lab=vss}
T {unit 5} 1450 -24 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 120 126 0 0 {name=R6 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 96 0 1 {name=l16 lab=t6}
C {devices/lab_pin.sym} 120 156 0 1 {name=l17 lab=t5}
C {devices/lab_pin.sym} 100 126 0 0 {name=l18 lab=vss}
T {unit 6} 250 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 126 0 0 {name=R7 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 96 0 1 {name=l19 lab=t7}
C {devices/lab_pin.sym} 420 156 0 1 {name=l20 lab=t6}
C {devices/lab_pin.sym} 400 126 0 0 {name=l21 lab=vss}
T {unit 7} 550 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 126 0 0 {name=R8 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 96 0 1 {name=l22 lab=t8}
C {devices/lab_pin.sym} 720 156 0 1 {name=l23 lab=t7}
C {devices/lab_pin.sym} 700 126 0 0 {name=l24 lab=vss}
T {unit 8} 850 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 126 0 0 {name=R9 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 96 0 1 {name=l25 lab=t9}
C {devices/lab_pin.sym} 1020 156 0 1 {name=l26 lab=t8}
C {devices/lab_pin.sym} 1000 126 0 0 {name=l27 lab=vss}
T {unit 9} 1150 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 126 0 0 {name=R10 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 96 0 1 {name=l28 lab=t10}
C {devices/lab_pin.sym} 1320 156 0 1 {name=l29 lab=t9}
C {devices/lab_pin.sym} 1300 126 0 0 {name=l30 lab=vss}
T {unit 10} 1450 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 120 246 0 0 {name=R11 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 216 0 1 {name=l31 lab=t11}
C {devices/lab_pin.sym} 120 276 0 1 {name=l32 lab=t10}
C {devices/lab_pin.sym} 100 246 0 0 {name=l33 lab=vss}
T {unit 11} 250 216 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 246 0 0 {name=R12 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 216 0 1 {name=l34 lab=t12}
C {devices/lab_pin.sym} 420 276 0 1 {name=l35 lab=t11}
C {devices/lab_pin.sym} 400 246 0 0 {name=l36 lab=vss}
T {unit 12} 550 216 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 246 0 0 {name=R13 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 216 0 1 {name=l37 lab=t13}
C {devices/lab_pin.sym} 720 276 0 1 {name=l38 lab=t12}
C {devices/lab_pin.sym} 700 246 0 0 {name=l39 lab=vss}
T {unit 13} 850 216 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 246 0 0 {name=R14 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 216 0 1 {name=l40 lab=t14}
C {devices/lab_pin.sym} 1020 276 0 1 {name=l41 lab=t13}
C {devices/lab_pin.sym} 1000 246 0 0 {name=l42 lab=vss}
T {unit 14} 1150 216 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 246 0 0 {name=R15 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 216 0 1 {name=l43 lab=t15}
C {devices/lab_pin.sym} 1320 276 0 1 {name=l44 lab=t14}
C {devices/lab_pin.sym} 1300 246 0 0 {name=l45 lab=vss}
T {unit 15} 1450 216 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 120 366 0 0 {name=R16 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 336 0 1 {name=l46 lab=t16}
C {devices/lab_pin.sym} 120 396 0 1 {name=l47 lab=t15}
C {devices/lab_pin.sym} 100 366 0 0 {name=l48 lab=vss}
T {unit 16} 250 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 366 0 0 {name=R17 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 336 0 1 {name=l49 lab=t17}
C {devices/lab_pin.sym} 420 396 0 1 {name=l50 lab=t16}
C {devices/lab_pin.sym} 400 366 0 0 {name=l51 lab=vss}
T {unit 17} 550 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 366 0 0 {name=R18 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 336 0 1 {name=l52 lab=t18}
C {devices/lab_pin.sym} 720 396 0 1 {name=l53 lab=t17}
C {devices/lab_pin.sym} 700 366 0 0 {name=l54 lab=vss}
T {unit 18} 850 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 366 0 0 {name=R19 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 336 0 1 {name=l55 lab=t19}
C {devices/lab_pin.sym} 1020 396 0 1 {name=l56 lab=t18}
C {devices/lab_pin.sym} 1000 366 0 0 {name=l57 lab=vss}
T {unit 19} 1150 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 366 0 0 {name=R20 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 336 0 1 {name=l58 lab=t20}
C {devices/lab_pin.sym} 1320 396 0 1 {name=l59 lab=t19}
C {devices/lab_pin.sym} 1300 366 0 0 {name=l60 lab=vss}
T {unit 20} 1450 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 120 486 0 0 {name=R21 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 456 0 1 {name=l61 lab=t21}
C {devices/lab_pin.sym} 120 516 0 1 {name=l62 lab=t20}
C {devices/lab_pin.sym} 100 486 0 0 {name=l63 lab=vss}
T {unit 21} 250 456 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 486 0 0 {name=R22 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 456 0 1 {name=l64 lab=t22}
C {devices/lab_pin.sym} 420 516 0 1 {name=l65 lab=t21}
C {devices/lab_pin.sym} 400 486 0 0 {name=l66 lab=vss}
T {unit 22} 550 456 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 486 0 0 {name=R23 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 456 0 1 {name=l67 lab=t23}
C {devices/lab_pin.sym} 720 516 0 1 {name=l68 lab=t22}
C {devices/lab_pin.sym} 700 486 0 0 {name=l69 lab=vss}
T {unit 23} 850 456 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 486 0 0 {name=R24 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 456 0 1 {name=l70 lab=t24}
C {devices/lab_pin.sym} 1020 516 0 1 {name=l71 lab=t23}
C {devices/lab_pin.sym} 1000 486 0 0 {name=l72 lab=vss}
T {unit 24} 1150 456 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 486 0 0 {name=R25 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 456 0 1 {name=l73 lab=t25}
C {devices/lab_pin.sym} 1320 516 0 1 {name=l74 lab=t24}
C {devices/lab_pin.sym} 1300 486 0 0 {name=l75 lab=vss}
T {unit 25} 1450 456 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 120 606 0 0 {name=R26 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 576 0 1 {name=l76 lab=t26}
C {devices/lab_pin.sym} 120 636 0 1 {name=l77 lab=t25}
C {devices/lab_pin.sym} 100 606 0 0 {name=l78 lab=vss}
T {unit 26} 250 576 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 606 0 0 {name=R27 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 576 0 1 {name=l79 lab=t27}
C {devices/lab_pin.sym} 420 636 0 1 {name=l80 lab=t26}
C {devices/lab_pin.sym} 400 606 0 0 {name=l81 lab=vss}
T {unit 27} 550 576 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 606 0 0 {name=R28 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 576 0 1 {name=l82 lab=t28}
C {devices/lab_pin.sym} 720 636 0 1 {name=l83 lab=t27}
C {devices/lab_pin.sym} 700 606 0 0 {name=l84 lab=vss}
T {unit 28} 850 576 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 606 0 0 {name=R29 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 576 0 1 {name=l85 lab=t29}
C {devices/lab_pin.sym} 1020 636 0 1 {name=l86 lab=t28}
C {devices/lab_pin.sym} 1000 606 0 0 {name=l87 lab=vss}
T {unit 29} 1150 576 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 606 0 0 {name=R30 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 576 0 1 {name=l88 lab=t30}
C {devices/lab_pin.sym} 1320 636 0 1 {name=l89 lab=t29}
C {devices/lab_pin.sym} 1300 606 0 0 {name=l90 lab=vss}
T {unit 30} 1450 576 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 120 726 0 0 {name=R31 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 696 0 1 {name=l91 lab=t31}
C {devices/lab_pin.sym} 120 756 0 1 {name=l92 lab=t30}
C {devices/lab_pin.sym} 100 726 0 0 {name=l93 lab=vss}
T {unit 31} 250 696 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 726 0 0 {name=R32 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 696 0 1 {name=l94 lab=t32}
C {devices/lab_pin.sym} 420 756 0 1 {name=l95 lab=t31}
C {devices/lab_pin.sym} 400 726 0 0 {name=l96 lab=vss}
T {unit 32} 550 696 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 726 0 0 {name=R33 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 696 0 1 {name=l97 lab=t33}
C {devices/lab_pin.sym} 720 756 0 1 {name=l98 lab=t32}
C {devices/lab_pin.sym} 700 726 0 0 {name=l99 lab=vss}
T {unit 33} 850 696 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 726 0 0 {name=R34 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 696 0 1 {name=l100 lab=t34}
C {devices/lab_pin.sym} 1020 756 0 1 {name=l101 lab=t33}
C {devices/lab_pin.sym} 1000 726 0 0 {name=l102 lab=vss}
T {unit 34} 1150 696 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 726 0 0 {name=R35 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 696 0 1 {name=l103 lab=t35}
C {devices/lab_pin.sym} 1320 756 0 1 {name=l104 lab=t34}
C {devices/lab_pin.sym} 1300 726 0 0 {name=l105 lab=vss}
T {unit 35} 1450 696 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 120 846 0 0 {name=R36 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 816 0 1 {name=l106 lab=t36}
C {devices/lab_pin.sym} 120 876 0 1 {name=l107 lab=t35}
C {devices/lab_pin.sym} 100 846 0 0 {name=l108 lab=vss}
T {unit 36} 250 816 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 846 0 0 {name=R37 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 816 0 1 {name=l109 lab=t37}
C {devices/lab_pin.sym} 420 876 0 1 {name=l110 lab=t36}
C {devices/lab_pin.sym} 400 846 0 0 {name=l111 lab=vss}
T {unit 37} 550 816 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 846 0 0 {name=R38 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 816 0 1 {name=l112 lab=t38}
C {devices/lab_pin.sym} 720 876 0 1 {name=l113 lab=t37}
C {devices/lab_pin.sym} 700 846 0 0 {name=l114 lab=vss}
T {unit 38} 850 816 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 846 0 0 {name=R39 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 816 0 1 {name=l115 lab=t39}
C {devices/lab_pin.sym} 1020 876 0 1 {name=l116 lab=t38}
C {devices/lab_pin.sym} 1000 846 0 0 {name=l117 lab=vss}
T {unit 39} 1150 816 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 846 0 0 {name=R40 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 816 0 1 {name=l118 lab=t40}
C {devices/lab_pin.sym} 1320 876 0 1 {name=l119 lab=t39}
C {devices/lab_pin.sym} 1300 846 0 0 {name=l120 lab=vss}
T {unit 40} 1450 816 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 120 966 0 0 {name=R41 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 936 0 1 {name=l121 lab=t41}
C {devices/lab_pin.sym} 120 996 0 1 {name=l122 lab=t40}
C {devices/lab_pin.sym} 100 966 0 0 {name=l123 lab=vss}
T {unit 41} 250 936 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 966 0 0 {name=R42 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 936 0 1 {name=l124 lab=t42}
C {devices/lab_pin.sym} 420 996 0 1 {name=l125 lab=t41}
C {devices/lab_pin.sym} 400 966 0 0 {name=l126 lab=vss}
T {unit 42} 550 936 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 966 0 0 {name=R43 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 936 0 1 {name=l127 lab=t43}
C {devices/lab_pin.sym} 720 996 0 1 {name=l128 lab=t42}
C {devices/lab_pin.sym} 700 966 0 0 {name=l129 lab=vss}
T {unit 43} 850 936 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 966 0 0 {name=R44 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 936 0 1 {name=l130 lab=t44}
C {devices/lab_pin.sym} 1020 996 0 1 {name=l131 lab=t43}
C {devices/lab_pin.sym} 1000 966 0 0 {name=l132 lab=vss}
T {unit 44} 1150 936 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 966 0 0 {name=R45 W=0.69 L=12.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 936 0 1 {name=l133 lab=vref}
C {devices/lab_pin.sym} 1320 996 0 1 {name=l134 lab=t44}
C {devices/lab_pin.sym} 1300 966 0 0 {name=l135 lab=vss}
T {unit 45: t44..t45; 0.69 um wide (kit width) for matching} 1450 936 0 0 0.2 0.2 {}
