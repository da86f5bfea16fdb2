biavel ground: input-referred rejection of vss moving against vref, elec and the body
* ------------------------------------------------------------------------
* ground.spice   ground rejection of the channel at 35.5 dB
* ------------------------------------------------------------------------
* The channel's vss is the bench's ground, so the reference buffer carries
* the disturbance: vref, the body and both electrodes move together against
* vss, while vdd, the bench current, vb, the control pins and the ADC load
* stay on vss as they do on the SoC. The output is read against vref.
.include channel_blocks.spice
.include channel_fixture.spice

.control
op
let supply_level = v(vdd)
set supply = "$&supply_level"
let vpp_vpn_uv = (v(elec) - v(xdut.xcore.vpn)) * 1e6
print vpp_vpn_uv

* vb for the 1 Hz corner
set corner_target = 1
set vb_name = vb_1hz
.endc
.include highpass_search.spice
.control

* At each frequency the passband gain, then the output against vref with
* the disturbance alone, referred to the input by that gain.
foreach frequency 50 1k
  alter @vsignal[acmag] = 1
  alter @vrefbuf[acmag] = 0
  ac lin 1 $frequency $frequency
  let gain = mag(v(out)) / mag(v(signal) - v(offset))
  set gain = "$&gain"

  alter @vsignal[acmag] = 0
  alter @vrefbuf[acmag] = 1
  ac lin 1 $frequency $frequency
  let rejection = -db(mag(v(out) - v(vref)) / $gain)
  set rejection_$frequency = "$&rejection"
end

let ground_50hz_db = $rejection_50
let ground_1khz_db = $rejection_1k
let rejections = vector(2)
let rejections[0] = ground_50hz_db
let rejections[1] = ground_1khz_db
let ground_db = vecmin(rejections)
print ground_50hz_db ground_1khz_db ground_db
.endc
.end
