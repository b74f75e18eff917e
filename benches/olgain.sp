telota open-loop differential gain of the core with its bias

.include cir/telota.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref 0 iref {iref}

Xbias iref vbp vrz vpr vsource vdd vss telota_bias
* normal operation, rst on vss
Xcore ip in op on op on vcm vbp vrz vss vdd vss telota_core

* next stage, 1 pF a side
XCLp op vss cap_cmim w=25.77u l=25.77u
XCLn on vss cap_cmim w=25.77u l=25.77u

* dc servo through large inductors, ac through large capacitors
Lsp on ip 1e9
Lsn op in 1e9
Cap ip acp 1
Can in acn 1
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180

.control
op
let vc = v(vcm)
if abs(v(op) - vc) > 0.03 or abs(v(on) - vc) > 0.03
  echo "Error: outputs not within 30 mV of vcm"
end
if -i(vdd) < 2e-6
  echo "Error: supply current under 2 uA"
end

ac dec 10 0.1 100meg
let adm = db(v(op) - v(on))
meas ac adm_db find adm at=1
meas ac ugf_hz when adm=0
.endc

.end
