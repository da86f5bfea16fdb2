biavel trim DAC span: input-referred offset shift from mid-scale to either end
* ------------------------------------------------------------------------
* trimdac_span.spice   trim span of the channel at the 35.5 dB word
* ------------------------------------------------------------------------
.include ../channel_blocks.spice
.include ../channel_fixture.spice

.control
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* vb for the 1 Hz corner
set corner_target = 1
set vb_name = vb_1hz
.endc
.include ../highpass_search.spice
.control

* passband gain at 40 Hz, 35.5 dB word, code 32 as the fixture sets it
ac lin 1 40 40
let gain = mag(v(out)) / mag(v(signal) - v(offset))
let gain_35p5_db = db(gain)
print gain_35p5_db
set gain = "$&gain"

* Offsets are read with fs high, so the switch pins Vpn to elec. At DC no
* current flows there, and the offset is that of the open pseudo-resistor.
alter vfs dc = $supply
op
let offset_mid = v(out) - v(vref)
set offset_mid = "$&offset_mid"

* code 63
alter vtrim4 dc = $supply
alter vtrim3 dc = $supply
alter vtrim2 dc = $supply
alter vtrim1 dc = $supply
alter vtrim0 dc = $supply
op
let offset_high = v(out) - v(vref)
set offset_high = "$&offset_high"

* code 0
alter vtrim5 dc = 0
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
op
let offset_low = v(out) - v(vref)

* input-referred shifts from code 32
let span_high_mv = 1e3 * ($offset_high - $offset_mid) / $gain
let span_low_mv = 1e3 * (offset_low - $offset_mid) / $gain
let lsb_uv = 1e6 * ($offset_high - offset_low) / 63 / $gain
print span_high_mv span_low_mv lsb_uv
.endc
.end
