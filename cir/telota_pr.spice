* one series element: a back-to-back pair in its own well at m with its gate held
* at a fixed translinear offset from m, so it conducts I0*tanh(v/(2*Ut)) at any level
.subckt telota_pr_element l r vsource vsink vdd vss
* The shot noise of XM8 and XM9 reaches l and r through the gate area that ties the
* shifter to m, so the pair and the follower are kept narrow. Every device in the
* loop XM1, XM3, XM6, XM7 has fingers of the same width because the corner models
* move the threshold of narrow devices by up to 25 mV against wide ones.
XM1 l g m m sg13_lv_pmos w=0.3u l=2.2u  ; IC 6e-3, element half, 0.66 um2 of gate on m, long for a flat I0 over temperature
XM2 r g m m sg13_lv_pmos w=0.3u l=2.2u  ; IC 6e-3, element half, mirror of XM1

* follower up from m, two diodes down to the gate
XM3 vss m y y sg13_lv_pmos w=0.6u l=3.6u ng=2  ; IC 0.12, 1 nA follower, two loop fingers, 2.2 um2 of gate on m, large against the spread of I0
XM6 z z y y sg13_lv_pmos w=2.4u l=2.7u ng=8  ; IC 0.023, 1 nA, upper level-shift diode, eight loop fingers against the spread of I0, long enough to hold R at ff
XM7 g g z z sg13_lv_pmos w=2.4u l=2.7u ng=8  ; IC 0.023, 1 nA, lower level-shift diode, own well at z, sized as XM6

* bias of the follower and the diodes
* The sink is a 0.3u/80u stack at 1 nA because an lv nmos of that size leaks 0.13 nA
* at Vgs = 0 at ff, and its drain follows the element gate down to about 0.14 V.
XM8 y vsource vdd vdd sg13_lv_pmos w=2u l=10u  ; IC 0.2, 2 nA source, long for output resistance across the swing
XM9 g vsink sink vss sg13_lv_nmos w=0.3u l=40u  ; IC 1.3, 1 nA sink, upper half, sets I0 through I9 squared
XM10 sink vsink vss vss sg13_lv_nmos w=0.3u l=40u  ; lower half
.ends telota_pr_element

.subckt telota_pr a b rst vpr vsource vdd vss
* ten elements from a to b
X1 a n1 vsource vpr vdd vss telota_pr_element
X2 n1 n2 vsource vpr vdd vss telota_pr_element
X3 n2 n3 vsource vpr vdd vss telota_pr_element
X4 n3 n4 vsource vpr vdd vss telota_pr_element
X5 n4 n5 vsource vpr vdd vss telota_pr_element
X6 n5 n6 vsource vpr vdd vss telota_pr_element
X7 n6 n7 vsource vpr vdd vss telota_pr_element
X8 n7 n8 vsource vpr vdd vss telota_pr_element
X9 n8 n9 vsource vpr vdd vss telota_pr_element
X10 n9 b vsource vpr vdd vss telota_pr_element

* reset path
* The 1 MOhm rhigh keeps the feedback factor near Cf/(Cin+Cf) above 800 kHz in reset,
* where the loop crosses over, and still settles the input node in microseconds.
XM4 a rst reset vss sg13_lv_nmos w=0.36u l=0.3u  ; switch, 19 kOhm at ss
XR1 reset b vss rhigh w=0.5u l=340u  ; 1.0 MOhm
.ends telota_pr
