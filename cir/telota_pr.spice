* one series element: a back-to-back pair in its own well at m with its gate held
* at a fixed translinear offset from m, so it conducts I0*tanh(v/(2*Ut)) at any level
.subckt telota_pr_element l r vsource vsink vdd vss
* The shot noise of XM8 and XM9 reaches l and r through the gate area that ties the
* shifter to m, so the pair and the follower are kept small. Every device in the
* loop XM1, XM3, XM6, XM7 has the same width because the corner models move the
* threshold of narrow devices by up to 25 mV against wide ones.
XM1 l g m m sg13_lv_pmos w=0.3u l=1.1u  ; IC 2e-3, element half, 0.33 um2 of gate on m
XM2 r g m m sg13_lv_pmos w=0.3u l=1.1u  ; IC 2e-3, element half, mirror of XM1

* follower up from m, two diodes down to the gate
XM3 vss m y y sg13_lv_pmos w=0.3u l=2u  ; IC 0.07, follower, 0.6 um2 so that little of its source noise couples into m
XM6 z z y y sg13_lv_pmos w=0.3u l=0.5u  ; IC 0.008, upper level-shift diode
XM7 g g z z sg13_lv_pmos w=0.3u l=0.5u  ; IC 0.008, lower level-shift diode, own well at z

* bias of the follower and the diodes
XM8 y vsource vdd vdd sg13_lv_pmos w=2u l=10u  ; IC 0.08, 0.7 nA source, long for output resistance across the swing
XM9 g vsink vss vss sg13_hv_nmos w=0.65u l=10u  ; IC 0.07, 0.21 nA sink, sets I0 through I9 squared, thick oxide for low leakage at ff
.ends telota_pr_element

.subckt telota_pr a b rst vpr vlk vdd vss
* eight elements from a to b
X1 a n1 vsource vpr vdd vss telota_pr_element
X2 n1 n2 vsource vpr vdd vss telota_pr_element
X3 n2 n3 vsource vpr vdd vss telota_pr_element
X4 n3 n4 vsource vpr vdd vss telota_pr_element
X5 n4 n5 vsource vpr vdd vss telota_pr_element
X6 n5 n6 vsource vpr vdd vss telota_pr_element
X7 n6 n7 vsource vpr vdd vss telota_pr_element
X8 n7 b vsource vpr vdd vss telota_pr_element

* local source line
XM1 vsource vsource vdd vdd sg13_lv_pmos w=1u l=10u  ; IC 0.07, diode for the element sources, half their width
XM2 vsource vpr vss vss sg13_hv_nmos w=1u l=10u  ; IC 0.08, one sink unit feeding the diode

* gate-current sink
XM3 a vlk vss vss sg13_hv_nmos w=5u l=10u ng=5  ; IC 4e-4, five units like the replica diode, which the 45u/1.5u pair leaks as much as at tt, thick oxide and long for pA matching

* reset path
* The 1 MOhm rhigh keeps the feedback factor near Cf/(Cin+Cf) above 800 kHz in reset,
* where the loop crosses over, and still settles the input node in microseconds.
XM4 a rst reset vss sg13_lv_nmos w=0.36u l=0.3u  ; switch, 19 kOhm at ss
XR1 reset b vss rhigh w=0.5u l=340u  ; 1.0 MOhm
.ends telota_pr
