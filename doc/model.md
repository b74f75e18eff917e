# Verilog-A model of the OTA core

model/telota_ota.va describes telota_core as a fully differential amplifier with the same ports, so a deck can put it in place of the core inside telota_loop. `make model` compiles it with OpenVAF into build/telota_ota.osdi, which `[spice] osdi` in signoff/telota.toml loads into every sign-off simulation. The model uses continuous-time constructs only, because OpenVAF compiles cross, timer, transition, idtmod and absdelay but gets them wrong.

## Equations

The differential input vid = V(ip) - V(in) plus the input-referred noise source drives a dominant pole, and a second stage adds the output pole and a zero:

    Vod(s) = adm (1 + s / (2 pi fz)) / ((1 + s / (2 pi fp1)) (1 + s / (2 pi fp2))) vid(s)

Each output sits at V(vcm) + Vod/2 or V(vcm) - Vod/2, passed through a smooth limit u / (1 + (u/U)^6)^(1/6), in which U is the distance from vcm to vout_max for a rising side and to vout_min for a falling one, behind an output resistance rout. The limit has unit slope at vcm and reaches the measured extremes asymptotically. The output common mode therefore follows vcm exactly when the outputs are loaded alike, and the sense pins sp and sn draw no current.

The dominant pole, the output pole and the noise source each sit on an inner node held by a conductance of 1 uS, so that the current tolerance of ngspice (abstol, 1 pA) is 1 uV there, the tolerance of a node voltage.

The model has no slew-rate limit, so it does not show the core's slewing in large steps, overload or reset.

Each input pin carries cin to vss and sources the gate current ig into its node. The pseudo-resistor chain carries that current to the output, so a model without ig would leave out the input-node shift of ig times the chain resistance, which sets the chain's small-signal resistance and so the lower band edge. The supply draws idd from vdd to vss, and vbp and vrz are left unloaded as the core's gates leave them. rst is a port only, because the model leaves out the stage-2 boost that the core switches in during reset, and the model bench holds it low.

## Parameters

| Parameter | Unit | Meaning | Fitted from |
|---|---|---|---|
| adm | V/V | differential DC gain | AC of the core, 1 Hz to 500 kHz |
| fp1, fp2 | Hz | dominant and second pole | same fit |
| fz | Hz | zero, negative in the right half-plane | same fit |
| cin | F | capacitance of each input pin | input current at 100 kHz |
| ig | A | gate current out of each input pin | DC current of the servo inductors |
| vn_white | V/rtHz | white input-referred noise density | .noise, 10 Hz to 20 kHz |
| f_corner | Hz | flicker corner, S = vn_white^2 (1 + f_corner / f) | same fit |
| vout_max, vout_min | V | highest and lowest output of either side | open-loop DC sweeps from -0.3 V and from +0.3 V in to zero |
| idd | A | supply current of the core | operating point |
| rout | Ohm | output resistance of each side | fixed at 1 kOhm: with the 1 pF load a pole at 160 MHz, so the fit stands, while the 1 Ohm hold of the benches holds the output |

The second pole and the zero are effective values. The core's nulling resistor puts a zero near 280 kHz, and further poles lie above 1 MHz, where the loop gain of the amplifier is below one. The fit therefore stops at 500 kHz, just above the closed-loop crossover, and the model falls at 20 dB a decade above its second pole, so it stays stable at any feedback factor.

## Model bench

The model bench (`python3 -m telota.model`) runs at each corner on the netlist that the sign-off supplies, with telota_core extracted. It fits the core and its bias alone, loaded as in the amplifier with 1 pF, the 30 fF wire estimate and Cf on each output, with the DC servo of the olgain bench. On some drawings of the core Newton from zero misses that operating point, and the transient op that ngspice falls back to leaves the servo unsettled, so the fit deck sets nodesets of vcm on the four ports and gives Newton 3000 iterations. The swing runs as two sweeps, each from one end (-0.3 or +0.3 V) in to zero with nodesets of its saturated outputs, because a sweep that crossed the high-gain region met a singular matrix at the DDA's resistor bars on the far side at ss and ff. It then runs the deck of benches/closed.sp twice, once with the transistor core and once with the model, and takes the upper -3 dB frequency of each from its response. Both closed loops come from the same held operating point and the same drift check as the closed bench, and any error line of either run fails the bench. The model has no stage-1 tail and no nets inside it, so its run drops the closed bench's checks of the tail's drain-source voltage and the nodesets of the stage-2 boost's gate nets, and the transistor run keeps them.

| Figure | Meaning |
|---|---|
| bw_err_pct | \|f_high_model_hz - f_high_transistors_hz\| / f_high_transistors_hz, in % (row model_bw, at most 10) |
| f_high_transistors_hz, f_high_model_hz | upper -3 dB frequency against the gain at 1 kHz |
| adm to idd | the fitted parameters above |

The bench exits non-zero when a simulation fails, an operating point is refused, a fit has no pair of real poles or a figure cannot be read. The two closed loops run in parallel. At tt the transistor loop took 13.5 minutes and the model's 6 (`signoff sim signoff/telota.toml model --corner tt`, on the circuit of commit 52562fb).

`make linearity` (outside CI) runs the model bench at the three corners and then the thd deck with the fitted model at 0.2 to 1.0 Vpp output, and writes doc/linearity.md.
