Lahtik noise: .noise of the VCCS and of the switched currents, first cycle-jitter estimate (R8)
* Block bench (not a row). No trusted DC operating point (R7): lahtik_bias starts in a transient
* (en rising at 2 us, 400 us), and its vbp and vz, averaged over the last 100 us, are then set on the
* DC sources that bias the blocks under test, whose operating point is then unique; benches/noise.py
* exits unless the reference current there is within 2 % of the transient's.
* Under test, at that operating point, en high:
*   lahtik_vccs with vc from a DC source (the noise input) and ic into 0.5 V (the comparator's input
*   level) through a 0 V sense source; H source nic = 1 V/A of Ic. .noise at the two vc levels where
*   Ic equals the comparator's thresholds (I_ch = I1 + I2 and I_ch/2, found by a DC sweep of vc).
*   lahtik_steer with out high (charge, I1 + I2 into vc) and out low (K*I1 - I2 out of vc), vc held
*   at 0.2 V through sense sources: nst and nsd, 1 V/A.
*   lahtik_cap at code 28 (the trimmed code at tt), its C from an AC current at 10 kHz, vc at 0.2 V.
.include trim_code.inc
.param code=28
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.1u {vdd})
vendut enn 0 {vdd}
* start-up transient of the bias and its reference probe (as in osc_fixture.inc)
xbias vdd 0 en vzb vbpb lahtik_bias
evbp vbpc 0 vbpb 0 1
xprobe pr vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprobe pr 0 0.9
* bias of the blocks under test: set from the end of the transient
vbpn vbpn 0 dc 0.8
vzn vzn 0 dc 0.5
xprobe2 pr2 vbpn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprobe2 pr2 0 0.9
* VCCS: vc is the noise input, Ic into 0.5 V through the sense source vsic
xvccs vdd 0 enn vbpn vcn vzn icn vg16n lahtik_vccs
vcn vcn 0 dc 0.2 ac 1
vsic icx icn 0
vicx icx 0 0.5
hic nic 0 vsic 1
* switched currents: charge (out high) and discharge (out low) into vc held at 0.2 V
vouth outh 0 {vdd}
voutl outl 0 0
xst vdd 0 enn vbpn outh vst lahtik_steer
vsst vst vstx 0
vvst vstx 0 dc 0.2 ac 1
hst nst 0 vsst 1
xsd vdd 0 enn vbpn outl vsd lahtik_steer
vssd vsdx vsd 0
vvsd vsdx 0 dc 0.2 ac 1
hsd nsd 0 vssd 1
* capacitor at the trimmed code, driven by an AC voltage at 0.2 V
xcap vdd 0 vcc trim0 trim1 trim2 trim3 trim4 trim5 lahtik_cap
vcc vcc 0 dc 0.2 ac 1
.control
set num_threads=1
set filetype=binary
save v(vbpb) v(vzb) i(vprobe)
tran 0.5u 400u
meas tran vbp_end avg v(vbpb) from=300u to=400u
meas tran vz_end avg v(vzb) from=300u to=400u
echo "noise: bias at the end of the start-up transient: vbp $&vbp_end V, vz $&vz_end V"
write noise_tran.raw
set vbpv = "$&vbp_end"
set vzv = "$&vz_end"
alter vbpn dc = $vbpv
alter vzn dc = $vzv
save all
op
write noise_op.raw i(vprobe2) i(vsst) i(vssd) v(vbpn) v(vzn)
let ith = i(vsst)
let ithlo = ith/2
set ithv = "$&ith"
set ithlov = "$&ithlo"
dc vcn 0 0.45 0.002
write noise_dc.raw i(vsic)
meas dc vchi find v(vcn) when i(vsic)=$ithv
meas dc vclo find v(vcn) when i(vsic)=$ithlov
set vchiv = "$&vchi"
set vclov = "$&vclo"
echo "noise: thresholds of Ic at vc = $vclov V and $vchiv V"
alter vcn dc = $vchiv
noise v(nic) vcn dec 20 10 10meg
setplot noise1
write noise_vccs_hi.raw
alter vcn dc = $vclov
noise v(nic) vcn dec 20 10 10meg
setplot noise3
write noise_vccs_lo.raw
noise v(nst) vvst dec 20 10 10meg
setplot noise5
write noise_ch.raw
noise v(nsd) vvsd dec 20 10 10meg
setplot noise7
write noise_dis.raw
ac lin 1 10k 10k
write noise_cap.raw i(vcc)
.endc
.end
