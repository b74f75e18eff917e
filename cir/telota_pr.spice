* one series element: a back-to-back pair in its own well at m with its gate held
* at a fixed translinear offset from m, so it conducts I0*tanh(v/(2*Ut)) at any level
.subckt telota_pr_element l r vbp vpr vdd vss
* The shot noise of XM8 and XM9 reaches l and r through the gate area that ties the
* shifter to m, so the pair and the follower are kept small. Every device in the
* loop XM1, XM3, XM6, XM7 has the same finger width because the corner models move the
* threshold of narrow devices by up to 25 mV against wide ones.
XM1 l g m m sg13_lv_pmos w=0.3u l=1.1u  ; element half, 0.33 um2 of gate on m
XM2 r g m m sg13_lv_pmos w=0.3u l=1.1u  ; element half, mirror of XM1

* follower up from m, two diodes down to the gate
XM3 vss m y y sg13_lv_pmos w=0.3u l=2u  ; follower, 0.6 um2 so that little of its source noise couples into m
XM6 z z y y sg13_lv_pmos w=0.6u l=0.6u ng=2  ; upper level-shift diode
XM7 g g z z sg13_lv_pmos w=0.6u l=0.6u ng=2  ; lower level-shift diode, own well at z

* bias of the follower and the diodes
XM8 y vbp vdd vdd sg13_lv_pmos w=1u l=40u  ; follower source
XM9 g vpr vss vss sg13_lv_nmos w=0.5u l=80u  ; diode sink
.ends telota_pr_element

.subckt telota_pr a b rst vbp vpr vlk vdd vss
* twelve elements from a to b
X1 a n1 vbp vpr vdd vss telota_pr_element
X2 n1 n2 vbp vpr vdd vss telota_pr_element
X3 n2 n3 vbp vpr vdd vss telota_pr_element
X4 n3 n4 vbp vpr vdd vss telota_pr_element
X5 n4 n5 vbp vpr vdd vss telota_pr_element
X6 n5 n6 vbp vpr vdd vss telota_pr_element
X7 n6 n7 vbp vpr vdd vss telota_pr_element
X8 n7 n8 vbp vpr vdd vss telota_pr_element
X9 n8 n9 vbp vpr vdd vss telota_pr_element
X10 n9 n10 vbp vpr vdd vss telota_pr_element
X11 n10 n11 vbp vpr vdd vss telota_pr_element
X12 n11 b vbp vpr vdd vss telota_pr_element

* gate-current sink
XM3 a vss vlk vss sg13_lv_nmos w=3u l=20u ng=3  ; three units of the sense device

* reset path
* The 1 MOhm rhigh keeps the feedback factor near Cf/(Cin+Cf) above 800 kHz in reset,
* where the loop crosses over, and still settles the input node in microseconds.
XM4 a rst reset vss sg13_lv_nmos w=0.36u l=0.3u  ; switch, 19 kOhm at ss
XR1 reset b vss rhigh w=0.5u l=340u  ; 1.0 MOhm
.ends telota_pr
