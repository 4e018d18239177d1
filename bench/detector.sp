KOBRA detector chain: taps, both detectors, DAC and replica into the preamp, one bit trial
.param gain_db=11
.param level=-35 tone=5e9
.param vinc={sqrt(2*50*1e-3*pow(10, level/10))}
* The 20 ns ahead of t0 stand for the trial before. The gain stages still
* remember them at slow_cold when the muted offset is read, and a 5 ns lead-in
* halved gs_offset_mv there.
.param t0=20n

* SUPPLIES
vcc vccs 0 {vdd}
rcc vccs vcc 0.2
vddl vddls 0 {vddl}
rddl vddls vddl 0.2

* BIAS
* kobra_bias with test_en high, vb0 loaded by the four gain cells with their
* outputs at vcc, each Le shorted and the base returns grounded
iiref vcc iref 100u
vten tens 0 {vddl}
rten tens test_en 200
xbias iref vcc vddl 0 test_en vb0 vb1 vb2 vbdet ibgs_i ibgs_o ibpre vrefl kobra_bias
xcore 0 0 0 0 vcc vcc vcc vcc vb0
+ c0_1 c0_1 c1_1 c1_1 0 0 c0_2 c0_2 c1_2 c1_2 0 0
+ c0_3 c0_3 c1_3 c1_3 0 0 c0_4 c0_4 c1_4 c1_4 0 0 0 kobra_core

* INPUT PORT: -35 dBm from 50 ohm into the amplifier's 50 ohm rppd termination
vin src 0 dc 0 sin(0 {2*vinc} {tone})
rin src rfin 50
xrterm rfin 0 0 rppd w=4e-6 l=0.5e-6 m=1 b=0

* OUTPUT PORT: the tone times gain_db from 25 ohm, vcc through the bench bias tee
vout srco 0 dc 0 sin(0 {vinc*pow(10, gain_db/20)} {tone})
rout srco tee 25
cteo tee rfout 20p
lteo vcc rfout 50n

xtap rfin rfout mute tapi tapo 0 kobra_tap
xdeti tapi vcc vddl 0 vbdet ibgs_i vrefl az_det ap an kobra_det
xdeto tapo vcc vddl 0 vbdet ibgs_o vrefl az_det bp bn kobra_det

* DAC: code 15 until t0, then code 14, the code under test (the first argument
* of bench/detector.tcl)
vprev prevs 0 pwl(0 {vddl} {t0} {vddl} {t0+100p} 0)
vnext nexts 0 pwl(0 0 {t0} 0 {t0+100p} {vddl})
rprev prevs dprev 200
rnext nexts dnext 200
rlow dlow 0 1
xdac ap an bp bn
+ dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dnext dprev
+ dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow
+ vddl 0 pap pan pbp pbn kobra_dac

* PREAMP, its outputs loaded by latch-sized gates
xpre pap pan pbp pbn vddl 0 ibpre az_cmp outp outn kobra_preamp
xlp 0 outp 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xln 0 outn 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* CONTROL, as the controller runs one trial: mute and both autozeros, then release
vmute mutes 0 pwl(0 0 {t0} 0 {t0+100p} {vddl} {t0+35n} {vddl} {t0+35.1n} 0)
rmute mutes mute 200
vazd azds 0 pwl(0 {vddl} {t0+25n} {vddl} {t0+25.1n} 0)
razd azds az_det 200
vazc azcs 0 pwl(0 {vddl} {t0+30n} {vddl} {t0+30.1n} 0)
razc azcs az_cmp 200

* Trapezoidal integration on sixteen points a period of the tone holds the
* ratio error within 0.01 dB of gear on 10 ps. On 16.7 ps and 20 ps it moved by
* 0.045 dB. xmu of 0.4 keeps the rule from stalling in kobra_bias.
.options method=trap xmu=0.4 reltol=1e-3
.save v(rfin) v(rfout) v(pap) v(pan) v(pbp) v(pbn) v(ap) v(an) v(bp) v(bn)
+ v(xdeti.sqp) v(xdeti.sqn) v(xdeto.sqp) v(xdeto.sqn) v(vcc)
.control
set num_threads=1
tran 2p 100n 0 12.5p
let pa = v(pap) - v(pan)
let pb = v(pbp) - v(pbn)
let pacm = (v(pap) + v(pan)) / 2
let pbcm = (v(pbp) + v(pbn)) / 2
let ga = v(ap) - v(an)
let gb = v(bp) - v(bn)
let sqa = v(xdeti.sqp) - v(xdeti.sqn)
let sqb = v(xdeto.sqp) - v(xdeto.sqn)
let sqcm = v(vcc) - (v(xdeti.sqp) + v(xdeti.sqn)) / 2
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(rfin) v(rfout) pa pb pacm pbcm ga gb sqa sqb sqcm
.endc
.end
