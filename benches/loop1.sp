Loop gain of OTA1 in its integrating and holding states

.param vcmi=0.5
.param rdc=1e8 rfb=1e9 rvg=1e7

* supplies, references and bias
vdd vdd 0 {vdd}
vddsense vdd vddota dc 0
vcmref vcm 0 {vcm}
vcmiref vcmi 0 {vcmi}
iref 0 ibin 10u
xbias ibin ib vdd vdd 0 bias

* clocks, p1 and p2 with 7 ns dead time; the dc levels hold a state for op and ac
vp1 p1 0 dc 0 pulse(0 {vdd} 5n 0.5n 0.5n 90n 195.3125n)
vp1b p1b 0 dc {vdd} pulse({vdd} 0 5n 0.5n 0.5n 90n 195.3125n)
vp2 p2 0 dc 0 pulse(0 {vdd} 102.65625n 0.5n 0.5n 90n 195.3125n)
vp2b p2b 0 dc {vdd} pulse({vdd} 0 102.65625n 0.5n 0.5n 90n 195.3125n)

* chopper held in its direct state
vch ch 0 dc {vdd}
vchb chb 0 dc 0

* device under test, outputs broken by the probes
xdut vgp vgn oap oan vcm ib p1 p1b p2 p2b ch chb vddota 0 ota1
vbrkp oap outp dc 0 ac 0
vbrkn oan outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* integrating capacitors, 222 units of the integrator cell
.param cu=10.39
xcintp outp vgn sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=222 m=222
xcintn outn vgp sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=222 m=222

* switch on-resistances at tt, as the noise bench measures them on the cells
* OTA1's pole pair near 50 MHz depends on the load that the real stage network puts on the output,
* so the bench keeps these capacitors and resistances in the transient and in both frozen states.
.param rgate=323 rcmi=676 rbot=432 rincmi=750 ringnd=358 rinbot=458
.model swgate sw vt={vdd/2} vh=0 ron={rgate} roff=1e12
.model swcmi sw vt={vdd/2} vh=0 ron={rcmi} roff=1e12
.model swbot sw vt={vdd/2} vh=0 ron={rbot} roff=1e12
.model swincmi sw vt={vdd/2} vh=0 ron={rincmi} roff=1e12
.model swingnd sw vt={vdd/2} vh=0 ron={ringnd} roff=1e12
.model swinbot sw vt={vdd/2} vh=0 ron={rinbot} roff=1e12

* DAC capacitors Cd, 20 units: onto the virtual grounds in p2, bottom plates shorted
xcdp cdtp cdbp sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=20 m=20
xcdn cdtn cdbn sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=20 m=20
s1p cdtp vgn p2 0 swgate
s1n cdtn vgp p2 0 swgate
s2p cdtp vcmi p1 0 swcmi
s2n cdtn vcmi p1 0 swcmi
s3 cdbp cdbn p2 0 swbot
s4p cdbp vcm p1 0 swbot
s4n cdbn vcm p1 0 swbot

* damping capacitors Cdamp, 18 units: sample the opposite output in p1, dump in p2
xcap cpt cpb sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=18 m=18
xcan cnt cnb sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=18 m=18
s5p cpt vgn p2 0 swgate
s5n cnt vgp p2 0 swgate
s6p cpt vcmi p1 0 swcmi
s6n cnt vcmi p1 0 swcmi
s7 cpb cnb p2 0 swbot
s8p cpb vcm p2 0 swbot
s8n cnb vcm p2 0 swbot
s9p cpb outn p1 0 swbot
s9n cnb outp p1 0 swbot

* input capacitors of the biquad, 18 units: sample the output in p1, bottom plates shorted in p2
xcinp ipt ipb sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=18 m=18
xcinn int inb sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=18 m=18
s10p ipt vcmi p1 0 swincmi
s10n int vcmi p1 0 swincmi
s11p ipt vcmi p2 0 swingnd
s11n int vcmi p2 0 swingnd
s12p ipb outp p1 0 swinbot
s12n inb outn p1 0 swinbot
s13 ipb inb p2 0 swinbot

* the sw model stays open in ac, so each switch has a noiseless resistor that the frozen states set
rs1p cdtp vgn 1e12 noisy=0
rs1n cdtn vgp 1e12 noisy=0
rs2p cdtp vcmi 1e12 noisy=0
rs2n cdtn vcmi 1e12 noisy=0
rs3 cdbp cdbn 1e12 noisy=0
rs4p cdbp vcm 1e12 noisy=0
rs4n cdbn vcm 1e12 noisy=0
rs5p cpt vgn 1e12 noisy=0
rs5n cnt vgp 1e12 noisy=0
rs6p cpt vcmi 1e12 noisy=0
rs6n cnt vcmi 1e12 noisy=0
rs7 cpb cnb 1e12 noisy=0
rs8p cpb vcm 1e12 noisy=0
rs8n cnb vcm 1e12 noisy=0
rs9p cpb outn 1e12 noisy=0
rs9n cnb outp 1e12 noisy=0
rs10p ipt vcmi 1e12 noisy=0
rs10n int vcmi 1e12 noisy=0
rs11p ipt vcmi 1e12 noisy=0
rs11n int vcmi 1e12 noisy=0
rs12p ipb outp 1e12 noisy=0
rs12n inb outn 1e12 noisy=0
rs13 ipb inb 1e12 noisy=0

* plates that are only shorted to their twins keep a common-mode path
rdccdp cdbp vcm {rfb} noisy=0
rdccdn cdbn vcm {rfb} noisy=0
rdcinp ipb vcm {rfb} noisy=0
rdcinn inb vcm {rfb} noisy=0

* wire loads of the integrator and biquad cells
cwop outp 0 252f
cwon outn 0 252f
cwgp vgp 0 12.5f
cwgn vgn 0 12.5f
cwcpt cpt 0 1.5f
cwcnt cnt 0 1.5f
cwcpb cpb 0 1.9f
cwcnb cnb 0 1.9f
cwipt ipt 0 15f
cwint int 0 15f
cwipb ipb 0 45f
cwinb inb 0 45f

* DC paths for the frozen states; their batteries take the settled values
vbatp outp bfp dc 0.3
rbatp bfp vgn {rfb} noisy=0
vbatn outn bfn dc 0.3
rbatn bfn vgp {rfb} noisy=0
vbetadc betadc 0 dc 1

* input of the noise run, not connected
vnoise noisein 0 dc 0 ac 1

* the input capacitors reset the input common mode every cycle; these paths carry common-mode current only
vinpset inps 0 dc {vcmi}
vinnset inns 0 dc {vcmi}
bvgcmp acmp 0 v=(v(inps)+v(inns))/2 + (v(vgp)-v(vgn))/2
bvgcmn acmn 0 v=(v(inps)+v(inns))/2 - (v(vgp)-v(vgn))/2
rvgcmp acmp vgp {rvg} noisy=0
rvgcmn acmn vgn {rvg} noisy=0
bcm cmo 0 v=(v(outp)+v(outn))/2
vbatcm cmo cmb dc 0
rbatcm cmb xdut.vcmfb {rdc} noisy=0

* the four level shifts follow xp and xn at DC, as their refresh in p2 makes them
egppx gppx 0 xdut.xp 0 1
vgppset gpps gppx dc 0.4
rgpps gpps xdut.gpp {rdc} noisy=0
egpnx gpnx 0 xdut.xn 0 1
vgpnset gpns gpnx dc 0.4
rgpns gpns xdut.gpn {rdc} noisy=0
egnpx gnpx 0 xdut.xp 0 1
vgnpset gnps gnpx dc -0.4
rgnps gnps xdut.gnp {rdc} noisy=0
egnnx gnnx 0 xdut.xn 0 1
vgnnset gnns gnnx dc -0.4
rgnns gnns xdut.gnn {rdc} noisy=0

* every operating point starts from the settled levels, away from the latched solutions
.nodeset v(oap)={vcm} v(oan)={vcm} v(vgp)={vcmi} v(vgn)={vcmi}

* CMFB sense moved beyond the break for the ac runs
csxp outp xdut.vcmfb 1e-21
csxn outn xdut.vcmfb 1e-21
crxp outp xdut.vcmfb 1e-21
crxn outn xdut.vcmfb 1e-21
* copies inside the cell that cancel its own CMFB capacitors while the twins stand in
* Devices of an extracted cell are renumbered, so the cell's capacitors are cancelled, not altered.
ccsp oap xdut.vcmfb 1e-21
ccsn oan xdut.vcmfb 1e-21
ccrp xdut.cap xdut.cbp 1e-21
ccrn xdut.can xdut.cbn 1e-21

* reference copies of the CMFB capacitors, read for their values
xcsref csref 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xcrref crref 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
rcsref csref 0 1k noisy=0
rcrref crref 0 1k noisy=0

* copies of the loads, cascodes, top sources and pair, held at the cell's node voltages
* Devices of an extracted cell are renumbered, so the headroom and the pair's noise are read from
* these copies. Their sources take each frozen state's node voltages, so no noise reaches them.
vrfn rfn 0 dc 0
vrfp rfp 0 dc 0
vrsn rsn 0 dc 0
vrsp rsp 0 dc 0
vrxn rxn 0 dc 0
vrxp rxp 0 dc 0
vrvbn rvbn 0 dc 0
vrvcas rvcas 0 dc 0
vrvtop rvtop 0 dc 0
vrgin rgin 0 dc 0
vrgip rgip 0 dc 0
vrtail rtail 0 dc 0
xrln rfn rvbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=15.8 nf=29 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrlp rfp rvbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=15.8 nf=29 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrcn rxn rvcas rsn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrcp rxp rvcas rsp 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrtn rxn rvtop vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=12.9 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrtp rxp rvtop vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=12.9 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrin rdn rgin rtail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=320 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrip rdp rgip rtail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=320 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
* the pair copies' drain currents as voltages, and a current from the tail into each fold node
vsin rdn rfn dc 0
vsip rdp rfp dc 0
hrin rnin 0 vsin 1
hrip rnip 0 vsip 1
iprn xdut.tail xdut.fn dc 0 ac 0
iprp xdut.tail xdut.fp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* start the CMFB and the level shifters near their references
op
let ron = @swgate[ron]
set rgate = "$&ron"
let ron = @swcmi[ron]
set rcmi = "$&ron"
let ron = @swbot[ron]
set rbot = "$&ron"
let ron = @swincmi[ron]
set rincmi = "$&ron"
let ron = @swingnd[ron]
set ringnd = "$&ron"
let ron = @swinbot[ron]
set rinbot = "$&ron"
let csense = @c.xcsref.c1[capacitance]
let cramp = @c.xcrref.c1[capacitance]
set csense = "$&csense"
set cramp = "$&cramp"
let vddv = v(vdd)
set vddv = "$&vddv"
let vsense = v(vcm) - v(xdut.vref)
alter vbatcm dc = $&vsense
let gstart = v(xdut.gr) - v(vcm)
alter vgppset dc = $&gstart
alter vgpnset dc = $&gstart
let gstart = v(xdut.vx) - v(vcm)
alter vgnpset dc = $&gstart
alter vgnnset dc = $&gstart

* settle the stage with the clocks running
save v(oap) v(oan) v(vgp) v(vgn) v(xdut.vcmfb) v(xdut.gpp) v(xdut.gpn) v(xdut.gnp) v(xdut.gnn) v(xdut.xp) v(xdut.xn) vddsense#branch
tran 0.2n 7.8125u
meas tran idd avg vddsense#branch from=7.421875u to=7.8125u
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"

* sample the end of p1 (holding) and of p2 (integrating)
meas tran h_oap find v(oap) at=7.7116875u
meas tran h_oan find v(oan) at=7.7116875u
meas tran h_vgp find v(vgp) at=7.7116875u
meas tran h_vgn find v(vgn) at=7.7116875u
meas tran h_cmfb find v(xdut.vcmfb) at=7.7116875u
meas tran h_cms find v(xdut.vcmfb) at=7.7116875u
meas tran h_gpp find v(xdut.gpp) at=7.7116875u
meas tran h_gpn find v(xdut.gpn) at=7.7116875u
meas tran h_gnp find v(xdut.gnp) at=7.7116875u
meas tran h_gnn find v(xdut.gnn) at=7.7116875u
meas tran h_xp find v(xdut.xp) at=7.7116875u
meas tran h_xn find v(xdut.xn) at=7.7116875u
meas tran i_oap find v(oap) at=7.8091875u
meas tran i_oan find v(oan) at=7.8091875u
meas tran i_vgp find v(vgp) at=7.8091875u
meas tran i_vgn find v(vgn) at=7.8091875u
meas tran i_cmfb find v(xdut.vcmfb) at=7.8091875u
meas tran i_cms find v(xdut.vcmfb) at=7.8091875u
meas tran i_gpp find v(xdut.gpp) at=7.8091875u
meas tran i_gpn find v(xdut.gpn) at=7.8091875u
meas tran i_gnp find v(xdut.gnp) at=7.8091875u
meas tran i_gnn find v(xdut.gnn) at=7.8091875u
meas tran i_xp find v(xdut.xp) at=7.8091875u
meas tran i_xn find v(xdut.xn) at=7.8091875u
echo "outp = $&h_oap" > loop1_settled.hold
echo "outn = $&h_oan" >> loop1_settled.hold
echo "inp = $&h_vgp" >> loop1_settled.hold
echo "inn = $&h_vgn" >> loop1_settled.hold
echo "vcmfb = $&h_cmfb" >> loop1_settled.hold
echo "outp = $&i_oap" > loop1_settled.int
echo "outn = $&i_oan" >> loop1_settled.int
echo "inp = $&i_vgp" >> loop1_settled.int
echo "inn = $&i_vgn" >> loop1_settled.int
echo "vcmfb = $&i_cmfb" >> loop1_settled.int

* keep the samples across plots
set h_oap = "$&h_oap"
set h_oan = "$&h_oan"
set h_vgp = "$&h_vgp"
set h_vgn = "$&h_vgn"
set h_cmfb = "$&h_cmfb"
set h_cms = "$&h_cms"
set h_gpp = "$&h_gpp"
set h_gpn = "$&h_gpn"
set h_gnp = "$&h_gnp"
set h_gnn = "$&h_gnn"
set h_xp = "$&h_xp"
set h_xn = "$&h_xn"
set i_oap = "$&i_oap"
set i_oan = "$&i_oan"
set i_vgp = "$&i_vgp"
set i_vgn = "$&i_vgn"
set i_cmfb = "$&i_cmfb"
set i_cms = "$&i_cms"
set i_gpp = "$&i_gpp"
set i_gpn = "$&i_gpn"
set i_gnp = "$&i_gnp"
set i_gnn = "$&i_gnn"
set i_xp = "$&i_xp"
set i_xn = "$&i_xn"

* freeze each state in turn (1 holding, 2 integrating) and measure both loops
foreach k 1 2
  if $k = 1
    set state = hold
    alter vp1 dc = $vddv
    alter vp1b dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $vddv
    alter vinpset dc = $h_vgp
    alter vinnset dc = $h_vgn
    let b = $h_oap - $h_vgn
    alter vbatp dc = $&b
    let b = $h_oan - $h_vgp
    alter vbatn dc = $&b
    let b = ($h_oap + $h_oan)/2 - $h_cms
    alter vbatcm dc = $&b
    let b = $h_gpp - $h_xp
    alter vgppset dc = $&b
    let b = $h_gpn - $h_xn
    alter vgpnset dc = $&b
    let b = $h_gnp - $h_xp
    alter vgnpset dc = $&b
    let b = $h_gnn - $h_xn
    alter vgnnset dc = $&b
  else
    set state = int
    alter vp1 dc = 0
    alter vp1b dc = $vddv
    alter vp2 dc = $vddv
    alter vp2b dc = 0
    alter vinpset dc = $i_vgp
    alter vinnset dc = $i_vgn
    let b = $i_oap - $i_vgn
    alter vbatp dc = $&b
    let b = $i_oan - $i_vgp
    alter vbatn dc = $&b
    let b = ($i_oap + $i_oan)/2 - $i_cms
    alter vbatcm dc = $&b
    let b = $i_gpp - $i_xp
    alter vgppset dc = $&b
    let b = $i_gpn - $i_xn
    alter vgpnset dc = $&b
    let b = $i_gnp - $i_xp
    alter vgnpset dc = $&b
    let b = $i_gnn - $i_xn
    alter vgnnset dc = $&b
  end

  * close the switches of the frozen state
  if $k = 1
    alter rs1p = 1e12
    alter rs1n = 1e12
    alter rs2p = $rcmi
    alter rs2n = $rcmi
    alter rs3 = 1e12
    alter rs4p = $rbot
    alter rs4n = $rbot
    alter rs5p = 1e12
    alter rs5n = 1e12
    alter rs6p = $rcmi
    alter rs6n = $rcmi
    alter rs7 = 1e12
    alter rs8p = 1e12
    alter rs8n = 1e12
    alter rs9p = $rbot
    alter rs9n = $rbot
    alter rs10p = $rincmi
    alter rs10n = $rincmi
    alter rs11p = 1e12
    alter rs11n = 1e12
    alter rs12p = $rinbot
    alter rs12n = $rinbot
    alter rs13 = 1e12
  else
    alter rs1p = $rgate
    alter rs1n = $rgate
    alter rs2p = 1e12
    alter rs2n = 1e12
    alter rs3 = $rbot
    alter rs4p = 1e12
    alter rs4n = 1e12
    alter rs5p = $rgate
    alter rs5n = $rgate
    alter rs6p = 1e12
    alter rs6n = 1e12
    alter rs7 = $rbot
    alter rs8p = $rbot
    alter rs8n = $rbot
    alter rs9p = 1e12
    alter rs9n = 1e12
    alter rs10p = 1e12
    alter rs10n = 1e12
    alter rs11p = $ringnd
    alter rs11n = $ringnd
    alter rs12p = 1e12
    alter rs12n = 1e12
    alter rs13 = $rinbot
  end

  * operating point of the frozen state
  save all
  op
  let o_oap = v(oap)
  let o_oan = v(oan)
  let o_vgp = v(vgp)
  let o_vgn = v(vgn)
  let o_cmfb = v(xdut.vcmfb)
  echo "outp = $&o_oap" > loop1_op.$state
  echo "outn = $&o_oan" >> loop1_op.$state
  echo "inp = $&o_vgp" >> loop1_op.$state
  echo "inn = $&o_vgn" >> loop1_op.$state
  echo "vcmfb = $&o_cmfb" >> loop1_op.$state
  let o_beta = v(betadc)
  echo "beta_dc = $&o_beta" >> loop1_op.$state

  * record the device currents of the frozen state
  show m : id gm vds vdsat > loop1_devices.$state

  * hold the copies at this state's node voltages
  foreach net fn fp sn sp xn xp vbn vcas vtop gin gip tail
    let vnode = v(xdut.$net)
    alter vr$net dc = $&vnode
  end
  op

  * find the least drain headroom of the loads, cascodes and top sources above their saturation voltage
  let room = 10
  let m = abs(@m.xrln.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrln.msky130_fd_pr__nfet_01v8[vdsat])
  if m < room
    let room = m
  end
  let m = abs(@m.xrlp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrlp.msky130_fd_pr__nfet_01v8[vdsat])
  if m < room
    let room = m
  end
  let m = abs(@m.xrcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrcn.msky130_fd_pr__nfet_01v8[vdsat])
  if m < room
    let room = m
  end
  let m = abs(@m.xrcp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrcp.msky130_fd_pr__nfet_01v8[vdsat])
  if m < room
    let room = m
  end
  let m = abs(@m.xrtn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrtn.msky130_fd_pr__pfet_01v8[vdsat])
  if m < room
    let room = m
  end
  let m = abs(@m.xrtp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrtp.msky130_fd_pr__pfet_01v8[vdsat])
  if m < room
    let room = m
  end
  if $k = 1
    set room_state = "$&room"
  else
    if room < $room_state
      set room_state = "$&room"
    end
  end

  * output noise of every device at 1 MHz in the integrating state
  * The chopper is held, so the density includes each device's flicker at 1 MHz. The bench's
  * resistors are noiseless, so the excess is the OTA's own output noise over its input pair's.
  if $k = 2
    noise v(outp,outn) vnoise dec 10 1e6 1e6 1
    print all > loop1_noise.int
    let total = onoise_spectrum^2
    set total = "$&total"

    * the pair's part: each copy's drain noise times the power gain from its fold node to the output
    alter @iprn[acmag] = 1
    ac lin 1 1e6 1e6
    let gain = mag(v(outp) - v(outn))^2
    set gain_n = "$&gain"
    alter @iprn[acmag] = 0
    alter @iprp[acmag] = 1
    ac lin 1 1e6 1e6
    let gain = mag(v(outp) - v(outn))^2
    set gain_p = "$&gain"
    alter @iprp[acmag] = 0
    noise v(rnin) vnoise dec 10 1e6 1e6 1
    let pair_n = $gain_n*onoise_spectrum^2
    set pair_n = "$&pair_n"
    noise v(rnip) vnoise dec 10 1e6 1e6 1
    let pair = $pair_n + $gain_p*onoise_spectrum^2
    let total = $total
    let noise_out_nv = sqrt(total)*1e9
    let noise_pair_nv = sqrt(pair)*1e9
    let noise_excess = total/pair
    echo "noise_out_nv = $&noise_out_nv"
    echo "noise_pair_nv = $&noise_pair_nv"
    echo "noise_excess = $&noise_excess"
    set noise_out = "$&total"

    * find the highest output density above 1 MHz, where a poorly damped pole pair shows
    noise v(outp,outn) vnoise dec 20 1e6 1e9
    let noise_rms_uv = onoise_total*1e6
    echo "noise_rms_uv = $&noise_rms_uv"
    * the swept run leaves its integral as the current plot, its spectrum just before
    setplot previous
    let peak = vecmax(onoise_spectrum)
    let at_peak = onoise_spectrum ge peak
    let noise_peak_mhz = vecmax(frequency*at_peak)/1e6
    let noise_peak_ratio = peak/sqrt($noise_out)
    echo "noise_peak_mhz = $&noise_peak_mhz"
    echo "noise_peak_ratio = $&noise_peak_ratio"
  end

  * move the CMFB sense capacitors to the far side of the break
  * The sense capacitors sit on the output node inside the cell, so a probe at the pins
  * would leave the CMFB loop closed. Their twins outside carry the same charge instead.
  * CR joins them only while p1 connects it to the output.
  alter ccsp = -$csense
  alter ccsn = -$csense
  alter csxp = $csense
  alter csxn = $csense
  if $k = 1
    alter ccrp = -$cramp
    alter ccrn = -$cramp
    alter crxp = $cramp
    alter crxn = $cramp
  else
    alter ccrp = 1e-21
    alter ccrn = 1e-21
    alter crxp = 1e-21
    alter crxn = 1e-21
  end

  * differential loop, voltage then current injection
  alter @vbrkp[acmag] = 1
  alter @vbrkn[acmag] = 1
  alter @vbrkn[acphase] = 180
  ac dec 20 1m 1g
  let vr = (v(oap) - v(oan))/2
  let vf = (v(outp) - v(outn))/2
  wrdata loop1_dm_v.$state vr vf
  alter @vbrkp[acmag] = 0
  alter @vbrkn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  alter @iinjn[acphase] = 180
  ac dec 20 1m 1g
  let ir = (i(vbrkp) - i(vbrkn))/2
  wrdata loop1_dm_i.$state ir
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  * common-mode loop, the same probes driven in phase
  alter @vbrkp[acmag] = 1
  alter @vbrkn[acmag] = 1
  alter @vbrkn[acphase] = 0
  ac dec 20 1m 1g
  let vr = (v(oap) + v(oan))/2
  let vf = (v(outp) + v(outn))/2
  wrdata loop1_cm_v.$state vr vf
  alter @vbrkp[acmag] = 0
  alter @vbrkn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  alter @iinjn[acphase] = 0
  ac dec 20 1m 1g
  let ir = (i(vbrkp) + i(vbrkn))/2
  wrdata loop1_cm_i.$state ir
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
end

let headroom_mv = $room_state*1e3
echo "headroom_mv = $&headroom_mv"
.endc

.end
