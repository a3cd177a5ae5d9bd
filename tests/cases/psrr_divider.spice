* --------------------------------------------------------------------------
* psrr_divider.spice
* Resistive divider hand check of the psrr post script
* --------------------------------------------------------------------------

* Supply with its ripple
VSUPPLY supply 0 dc 1.2
VRIPPLE vdd supply dc 0 ac 1

* OUTP arm
RP1 vdd outp 1k
RP2 outp 0 1k

* OUTN arm, whose upper resistor CN1 bypasses with a corner at 100 MHz
RN1 vdd outn 1k
CN1 vdd outn 1.5915494p
RN2 outn 0 1k

* Sink, one resistor from the supply
VSENSE vdd sink dc 0
RSINK sink 0 12k
RGATE gate 0 1k

.control
set num_threads=1
op
let sink_current = i(vsense)
let sink_gm = 0
let sink_gds = 1/12k
print sink_current sink_gm sink_gds > psrr_op.txt
ac dec 20 1e6 1e8
let sink_gate = v(gate)
let sink_drain = v(sink)
wrdata psrr.txt v(vdd) v(outp) v(outn) sink_gate sink_drain
.endc
.end
