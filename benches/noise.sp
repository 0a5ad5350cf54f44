* cattail noise estimate: .noise of one buffer in track, plus kT/C of the hold node

.include cells/buffer.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* INPUT
* The source resistor is kept noiseless, so that only the circuit is counted.
vin sin 0 dc 1.65 ac 1
rin sin in 100 noisy=0

* BUFFER AND SWITCH IN TRACK
xbias vdd 0 iref vbn vbnr vbnc vbp vbpc vbpf 0 bias
xbuf vdd 0 in buf vbn vbnr vbnc vbp vbpc vbpf buffer
vclk clk 0 {vdd}
* ready is tied high, because the release latch has two operating points
* with clk high.
xsw vdd 0 clk buf hold vbn vbp 0 vdd dummy biased bootstrap_switch
xch hold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
cadc hold 0 0.2p

* MODE
* rate=1 adds the second 1 pF and halves the sample rate
.param rate=0
vrate rate 0 {rate * vdd}
xextra vdd 0 rate hold dummy hold_extra

* The boosted gate has no DC operating point, so a source from the buffer
* output stands in for the charged boost capacitor. 0.84 of the supply is
* the boosted VGS that track prints at tt.
vboost xsw.boost buf {0.84 * vdd}

* DEVICE NOISE CHECKS
* Each element is fed through a noiseless 1 Mohm, so its own thermal noise
* alone reaches the node.
* rppd of 20 squares, about 5 kohm
vrcheck rfeed 0 dc 0 ac 1
rrfeed rfeed rnode 1meg noisy=0
xrcheck rnode 0 0 rppd w=0.5e-6 l=10e-6 m=1
* fully-on switch of the size of Ms, boosted as in track
vscheck sfeed 0 dc 1.65 ac 1
rsfeed sfeed snode 1meg noisy=0
vssource ssource 0 1.65
vsgate sgate 0 {1.65 + 0.84 * vdd}
xscheck snode sgate ssource 0 sg13_hv_nmos w=20u l=0.6u ng=4 m=1
* saturated device, about 80 uA through the load at tt
vmcheck mgate 0 dc 1.0 ac 1
rmload vdd mnode 10k noisy=0
xmcheck mnode mgate 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1

* circuit temperature for kT
btemp temp 0 v = temper

.control
set num_threads=1
* KLU breaks .noise, so the sparse solver is set. The switch cell keeps
* floating nodes in track (boost plates, dummy capacitor), and the operating
* point converges only with a shunt on every node. 10 Gohm moves the hold
* node by under 10 uV and is silent in .noise.
option sparse rshunt=1e10
op
let buffer_out_v = v(buf)
let hold_v = v(hold)
let rate_on = v(rate) / v(vdd)
let hold_cap_pf = 1e12 * (@c.xch.c1[capacitance] + rate_on * @c.xextra.xchold.c1[capacitance]) + 0.2
print buffer_out_v hold_v hold_cap_pf

* Constants for the noise plots that follow
let temp_k = v(temp) + 273.15
let cap_f = 1e-12 * hold_cap_pf
setplot const
let kt = boltz * op1.temp_k
let hold_cap_f = op1.cap_f
let swing_rms = 0.5 / sqrt(2)
let nyquist_hz = 10e6 / (1 + op1.rate_on)

* DEVICE CHECKS AT 1 MHZ
* Density against 4kTR, with R read from the divider gain g = R / (1 Mohm + R)
noise v(rnode) vrcheck lin 1 1meg 1meg
let gain = onoise_spectrum / inoise_spectrum
let rppd_ohm = 1e6 * gain / (1 - gain)
let rppd_noise_nv = 1e9 * onoise_spectrum
let rppd_noise_ratio = onoise_spectrum / (sqrt(4 * kt * rppd_ohm) * (1 - gain))
print rppd_ohm rppd_noise_nv rppd_noise_ratio
noise v(snode) vscheck lin 1 1meg 1meg
let gain = onoise_spectrum / inoise_spectrum
let switch_on_ohm = 1e6 * gain / (1 - gain)
let switch_noise_nv = 1e9 * onoise_spectrum
let switch_noise_ratio = onoise_spectrum / (sqrt(4 * kt * switch_on_ohm) * (1 - gain))
print switch_on_ohm switch_noise_nv switch_noise_ratio
noise v(mnode) vmcheck lin 1 1meg 1meg
let mos_noise_nv = 1e9 * onoise_spectrum
print mos_noise_nv

* BUFFER NOISE TO NYQUIST
* Input-referred, from 10 kHz, below which noise moves little within one
* receive line and acts as offset. It includes the in-band thermal noise of
* the switch, which kT/C counts again.
noise v(hold) vin dec 20 10k $&nyquist_hz
let buffer_noise_uv = 1e6 * inoise_total

* KT/C AND DIFFERENTIAL TOTAL
* The two sides are taken as uncorrelated. Noise of the shared bias cell is
* in fact common to both and cancels in the difference, so this reads high.
let ktc_noise_uv = 1e6 * sqrt(kt / hold_cap_f)
let noise_diff_uv = sqrt(2 * (buffer_noise_uv^2 + ktc_noise_uv^2))
let snr_db = 20 * log10(swing_rms / (1e-6 * noise_diff_uv))
print buffer_noise_uv ktc_noise_uv noise_diff_uv snr_db
setplot previous
let density_10k_nv = 1e9 * inoise_spectrum[0]
let density_10m_nv = 1e9 * inoise_spectrum[length(inoise_spectrum) - 1]
print density_10k_nv density_10m_nv

* NOISE THAT THE HELD SAMPLE CARRIES
* Sampling folds all noise of the hold node into the Nyquist band. This is
* the output noise in track from 10 kHz to 10 GHz, switch included.
noise v(hold) vin dec 20 10k 10g
let sampled_noise_uv = 1e6 * onoise_total
let sampled_diff_uv = sqrt(2) * sampled_noise_uv
let snr_sampled_db = 20 * log10(swing_rms / (1e-6 * sampled_diff_uv))
print sampled_noise_uv sampled_diff_uv snr_sampled_db
.endc
.end
