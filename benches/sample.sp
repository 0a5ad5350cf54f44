* cattail sample bench: held samples, SFDR and gain

.include cells/buffer.spice
.include cells/cattail.spice

* RECORD
* rate=0: 31 cycles in 128 samples from 1 us at a step of at most 0.1 ns, to
* 7.5 us. The held HD3 of -96 dBc at slow_hot moved by 0.6 to 0.9 dB with a
* shorter record or a 0.2 ns step, more than the figure may move.
* rate=1: the 2 pF mode at 10 MS/s, 7 cycles in 30 samples from 0.5 us at
* 0.5 ns, to one period after the last sample.
* The record opens at the first rising clk edge after start, which the deck
* writes into record.txt for the post script. samples and cycles may be set
* on their own as well.
.param rate=0
.param period={50n * (1 + rate)}
.param samples={128 - 98 * rate} cycles={31 - 24 * rate}
.param amp=0.25 fin={cycles / (samples * period)}
.param start={1u - 0.5u * rate}
.param stop={start + samples * period + 0.1u * (1 - rate)}
.param tmax={1e-10 + 4e-10 * rate}

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 10u)
rref iref 0 10meg
cref iref 0 1p

* CLOCK
vclk clks 0 pulse(0 {vdd} 0 0.3n 0.3n {period / 2 - 0.3n} {period})
rclk clks clk 50

* INPUTS
vinp sinp 0 sin(1.65 {amp} {fin} 0 0 0)
vinn sinn 0 sin(1.65 {-amp} {fin} 0 0 0)
rinp sinp inp 100
rinn sinn inn 100

* MODES
* awake, rate follows the supply ramp
vpd pd 0 0
vrate rate 0 pwl(0 0 100n {rate * vdd})

* record length, written out for the post script. The start goes through
* .csparam, so that it adds no node to the circuit.
vsamples samples 0 {samples}
vcycles cycles 0 {cycles}
.csparam record_start={start}

* DUT AND ADC LOAD
xdut inp inn clk pd rate iref outp outn ready vdd 0 cattail
cadcp outp 0 0.2p
cadcn outn 0 0.2p

.tran 0.05n {stop} 0 {tmax}

.control
set num_threads=1
.include stress_nodes.inc
save v(inp) v(inn) v(samples) v(cycles)
save @n.xdut.xcore.xswp.xms.nsg13_hv_nmos[vth] @n.xdut.xcore.xswn.xms.nsg13_hv_nmos[vth]
run
meas tran vdd_v find v(vdd) at=0.5u

* RELEASE
* Last instant with ready below half the supply. It must come before start,
* or the record would see the power-up hold.
let ready_rise_ns = 1e9 * vecmax(time * (v(ready) lt vdd_v / 2))
print ready_rise_ns

let record_samples = v(samples)[0]
let record_cycles = v(cycles)[0]
echo "samples $&record_samples" > record.txt
echo "cycles $&record_cycles" >> record.txt
echo "start $&record_start" >> record.txt

.include stress.inc

* BOOSTED SWITCH VGS
* Read against the lower of buffer output and hold node, which is the source
* of Ms at each track start. The whole run counts, power-up included.
let boost_vgs_max_v = 0
foreach side p n
  let vgs = v(xdut.xcore.xsw{$side}.boost) - lo(v(xdut.buf{$side}), v(out{$side}))
  let boost_vgs_max_v = hi(boost_vgs_max_v, vecmax(vgs))
end
let boost_vgs_max_ratio = boost_vgs_max_v / vdd_v
print boost_vgs_max_v boost_vgs_max_ratio

* EXTRA CAPACITOR PLATES
* How far any plate of the hold_extra cells leaves the rails, power-up included
let plate_min_v = 10
let plate_max_v = -10
let plate_excursion_v = -10
foreach side p n
  foreach plate hold_plate dummy_plate
    let vplate = v(xdut.xcore.xextra{$side}.{$plate})
    let plate_min_v = lo(plate_min_v, vecmin(vplate))
    let plate_max_v = hi(plate_max_v, vecmax(vplate))
    let plate_excursion_v = hi(plate_excursion_v, hi(-vecmin(vplate), vecmax(vplate - v(vdd))))
  end
end
print plate_min_v plate_max_v plate_excursion_v

* SWITCH NODES
* for the time from Ms opening to the dummy load closing
foreach side p n
  set x = xdut.xcore.xsw{$side}
  let buf{$side} = v(xdut.buf{$side})
  let boost{$side} = v({$x}.boost)
  let holdn{$side} = v({$x}.holdn)
  let holdb{$side} = v({$x}.holdb)
end
let vthp = @n.xdut.xcore.xswp.xms.nsg13_hv_nmos[vth]
let vthn = @n.xdut.xcore.xswn.xms.nsg13_hv_nmos[vth]
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sample.txt clk outp outn inp inn
wrdata switch.txt bufp outp boostp vthp holdnp holdbp bufn outn boostn vthn holdnn holdbn
.endc
.end
