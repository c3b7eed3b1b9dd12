Loop gain of OTA2 in its integrating and holding states

* unit capacitor Cu
.param cu=14.76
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

* chopper held in one state
vch ch 0 dc {vdd}
vchb chb 0 dc 0
* 800 ohm is a top-plate switch in series with a bottom-plate gate at tt, as the noise bench measures them
.model swb sw vt={vdd/2} vh=0 ron=800 roff=1e12

* device under test, outputs broken by the probes
xdut vgp vgn oap oan vcm ib p1 p1b p2 p2b ch chb vddota 0 ota2
vbrkp oap outp dc 0 ac 0
vbrkn oan outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* integrating capacitors
xcintp outp vgn sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=146 m=146
xcintn outn vgp sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=146 m=146

* input capacitors, charge the virtual grounds in p2
xcinp tinn vcmi sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=18 m=18
xcinn tinp vcmi sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=18 m=18
s1p tinn vgn p2 0 swb
s2p tinn vcmi p1 0 swb
s1n tinp vgp p2 0 swb
s2n tinp vcmi p1 0 swb

* sampling load of the next stage in p1, reset to VCM in p2
xclp lop vcmi sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=13 m=13
xcln lon vcmi sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu} MF=13 m=13
s3p lop outp p1 0 swb
s4p lop vcm p2 0 swb
s3n lon outn p1 0 swb
s4n lon vcm p2 0 swb

* the sw model stays open in ac, so each switch has a resistor that the frozen states set
rs1p tinn vgn 1e12
rs2p tinn vcmi 1e12
rs1n tinp vgp 1e12
rs2n tinp vcmi 1e12
rs3p lop outp 1e12
rs4p lop vcm 1e12
rs3n lon outn 1e12
rs4n lon vcm 1e12

* output wire loads of the biquad cell
cwop outp 0 670f
cwon outn 0 670f

* wire loads on the virtual grounds
cwgp vgp 0 30f
cwgn vgn 0 30f

* DC paths for the frozen states; their batteries take the settled values
vbatp outp bfp dc 0.3
rbatp bfp vgn {rfb}
vbatn outn bfn dc 0.3
rbatn bfn vgp {rfb}
vbetadc betadc 0 dc 1

* the input capacitors reset the input common mode every cycle; these paths carry common-mode current only
vinpset inps 0 dc {vcmi}
vinnset inns 0 dc {vcmi}
bvgcmp acmp 0 v=(v(inps)+v(inns))/2 + (v(vgp)-v(vgn))/2
bvgcmn acmn 0 v=(v(inps)+v(inns))/2 - (v(vgp)-v(vgn))/2
rvgcmp acmp vgp {rvg}
rvgcmn acmn vgn {rvg}
bcm cmo 0 v=(v(outp)+v(outn))/2
vbatcm cmo cmb dc 0
rbatcm cmb xdut.vcmfb {rdc}

* the four level shifts follow xp and xn at DC, as their refresh in p1 makes them
egpx gpx 0 xdut.xp 0 1
vgpset gps gpx dc 0.7
rgps gps xdut.gp {rdc}
egnx gnx 0 xdut.xn 0 1
vgnset gns gnx dc 0.7
rgns gns xdut.gn {rdc}
vhpset hps gpx dc -0.4
rhps hps xdut.hp {rdc}
vhnset hns gnx dc -0.4
rhns hns xdut.hn {rdc}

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
xcsref csref 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcrref crref 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
rcsref csref 0 1k
rcrref crref 0 1k

.control
set wr_singlescale
set wr_vecnames

* start the CMFB and the level shifters near their references
op
let csense = @c.xcsref.c1[capacitance]
let cramp = @c.xcrref.c1[capacitance]
set csense = "$&csense"
set cramp = "$&cramp"
let vddv = v(vdd)
set vddv = "$&vddv"
let vcmv = v(vcm)
set vcmv = "$&vcmv"
alter vbatcm dc = 0
let gstart = v(xdut.gr) - v(xdut.vref)
alter vgpset dc = $&gstart
alter vgnset dc = $&gstart
let hstart = v(xdut.vx) - v(xdut.vref)
alter vhpset dc = $&hstart
alter vhnset dc = $&hstart

* settle the stage with the clocks running
save v(oap) v(oan) v(vgp) v(vgn) v(xdut.vcmfb) v(xdut.gp) v(xdut.gn) v(xdut.hp) v(xdut.hn) v(xdut.xp) v(xdut.xn) vddsense#branch
tran 0.2n 7.8125u
meas tran idd avg vddsense#branch from=7.421875u to=7.8125u
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
meas tran cm_settled avg v(oap) from=7.421875u to=7.8125u
meas tran cm_settledn avg v(oan) from=7.421875u to=7.8125u
let cm_error_mv = ((cm_settled + cm_settledn)/2 - $vcmv)*1e3
echo "cm_error_mv = $&cm_error_mv"

* sample the end of p1 (holding) and of p2 (integrating)
meas tran h_oap find v(oap) at=7.7116875u
meas tran h_oan find v(oan) at=7.7116875u
meas tran h_vgp find v(vgp) at=7.7116875u
meas tran h_vgn find v(vgn) at=7.7116875u
meas tran h_cmfb find v(xdut.vcmfb) at=7.7116875u
meas tran h_cms find v(xdut.vcmfb) at=7.7116875u
meas tran h_gp find v(xdut.gp) at=7.7116875u
meas tran h_gn find v(xdut.gn) at=7.7116875u
meas tran h_hp find v(xdut.hp) at=7.7116875u
meas tran h_hn find v(xdut.hn) at=7.7116875u
meas tran h_xp find v(xdut.xp) at=7.7116875u
meas tran h_xn find v(xdut.xn) at=7.7116875u
meas tran i_oap find v(oap) at=7.8091875u
meas tran i_oan find v(oan) at=7.8091875u
meas tran i_vgp find v(vgp) at=7.8091875u
meas tran i_vgn find v(vgn) at=7.8091875u
meas tran i_cmfb find v(xdut.vcmfb) at=7.8091875u
meas tran i_cms find v(xdut.vcmfb) at=7.8091875u
meas tran i_gp find v(xdut.gp) at=7.8091875u
meas tran i_gn find v(xdut.gn) at=7.8091875u
meas tran i_hp find v(xdut.hp) at=7.8091875u
meas tran i_hn find v(xdut.hn) at=7.8091875u
meas tran i_xp find v(xdut.xp) at=7.8091875u
meas tran i_xn find v(xdut.xn) at=7.8091875u
echo "outp = $&h_oap" > loop2_settled.hold
echo "outn = $&h_oan" >> loop2_settled.hold
echo "inp = $&h_vgp" >> loop2_settled.hold
echo "inn = $&h_vgn" >> loop2_settled.hold
echo "vcmfb = $&h_cmfb" >> loop2_settled.hold
echo "outp = $&i_oap" > loop2_settled.int
echo "outn = $&i_oan" >> loop2_settled.int
echo "inp = $&i_vgp" >> loop2_settled.int
echo "inn = $&i_vgn" >> loop2_settled.int
echo "vcmfb = $&i_cmfb" >> loop2_settled.int

* keep the samples across plots
set h_oap = "$&h_oap"
set h_oan = "$&h_oan"
set h_vgp = "$&h_vgp"
set h_vgn = "$&h_vgn"
set h_cmfb = "$&h_cmfb"
set h_cms = "$&h_cms"
set h_gp = "$&h_gp"
set h_gn = "$&h_gn"
set h_hp = "$&h_hp"
set h_hn = "$&h_hn"
set h_xp = "$&h_xp"
set h_xn = "$&h_xn"
set i_oap = "$&i_oap"
set i_oan = "$&i_oan"
set i_vgp = "$&i_vgp"
set i_vgn = "$&i_vgn"
set i_cmfb = "$&i_cmfb"
set i_cms = "$&i_cms"
set i_gp = "$&i_gp"
set i_gn = "$&i_gn"
set i_hp = "$&i_hp"
set i_hn = "$&i_hn"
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
    set r_p1 = 800
    set r_p2 = 1e12
    alter vinpset dc = $h_vgp
    alter vinnset dc = $h_vgn
    let b = $h_oap - $h_vgn
    alter vbatp dc = $&b
    let b = $h_oan - $h_vgp
    alter vbatn dc = $&b
    let b = ($h_oap + $h_oan)/2 - $h_cms
    alter vbatcm dc = $&b
    let b = $h_gp - $h_xp
    alter vgpset dc = $&b
    let b = $h_gn - $h_xn
    alter vgnset dc = $&b
    let b = $h_hp - $h_xp
    alter vhpset dc = $&b
    let b = $h_hn - $h_xn
    alter vhnset dc = $&b
  else
    set state = int
    alter vp1 dc = 0
    alter vp1b dc = $vddv
    alter vp2 dc = $vddv
    alter vp2b dc = 0
    set r_p1 = 1e12
    set r_p2 = 800
    alter vinpset dc = $i_vgp
    alter vinnset dc = $i_vgn
    let b = $i_oap - $i_vgn
    alter vbatp dc = $&b
    let b = $i_oan - $i_vgp
    alter vbatn dc = $&b
    let b = ($i_oap + $i_oan)/2 - $i_cms
    alter vbatcm dc = $&b
    let b = $i_gp - $i_xp
    alter vgpset dc = $&b
    let b = $i_gn - $i_xn
    alter vgnset dc = $&b
    let b = $i_hp - $i_xp
    alter vhpset dc = $&b
    let b = $i_hn - $i_xn
    alter vhnset dc = $&b
  end

  * close the switches of the frozen state
  alter rs1p = $r_p2
  alter rs2p = $r_p1
  alter rs1n = $r_p2
  alter rs2n = $r_p1
  alter rs3p = $r_p1
  alter rs4p = $r_p2
  alter rs3n = $r_p1
  alter rs4n = $r_p2

  * operating point of the frozen state
  save all
  op
  let o_oap = v(oap)
  let o_oan = v(oan)
  let o_vgp = v(vgp)
  let o_vgn = v(vgn)
  let o_cmfb = v(xdut.vcmfb)
  echo "outp = $&o_oap" > loop2_op.$state
  echo "outn = $&o_oan" >> loop2_op.$state
  echo "inp = $&o_vgp" >> loop2_op.$state
  echo "inn = $&o_vgn" >> loop2_op.$state
  echo "vcmfb = $&o_cmfb" >> loop2_op.$state
  let o_beta = v(betadc)
  echo "beta_dc = $&o_beta" >> loop2_op.$state

  * headroom of the pair, common-mode loads, cascodes and top sources, |vds| - |vdsat| of the worst
  * The fixed loads work in triode by design, so the pair takes their place in this row.
  let margin = 1
  let m = abs(@m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m < margin
    let margin = m
  end
  let m = abs(@m.xdut.xmip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m < margin
    let margin = m
  end
  let m = abs(@m.xdut.xmlcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmlcn.msky130_fd_pr__nfet_01v8[vdsat])
  if m < margin
    let margin = m
  end
  let m = abs(@m.xdut.xmlcp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmlcp.msky130_fd_pr__nfet_01v8[vdsat])
  if m < margin
    let margin = m
  end
  let m = abs(@m.xdut.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if m < margin
    let margin = m
  end
  let m = abs(@m.xdut.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if m < margin
    let margin = m
  end
  let m = abs(@m.xdut.xmptn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmptn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m < margin
    let margin = m
  end
  let m = abs(@m.xdut.xmptp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmptp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m < margin
    let margin = m
  end
  set margin_$state = "$&margin"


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
  wrdata loop2_dm_v.$state vr vf
  alter @vbrkp[acmag] = 0
  alter @vbrkn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  alter @iinjn[acphase] = 180
  ac dec 20 1m 1g
  let ir = (i(vbrkp) - i(vbrkn))/2
  wrdata loop2_dm_i.$state ir
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  * common-mode loop, the same probes driven in phase
  alter @vbrkp[acmag] = 1
  alter @vbrkn[acmag] = 1
  alter @vbrkn[acphase] = 0
  ac dec 20 1m 1g
  let vr = (v(oap) + v(oan))/2
  let vf = (v(outp) + v(outn))/2
  wrdata loop2_cm_v.$state vr vf
  alter @vbrkp[acmag] = 0
  alter @vbrkn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  alter @iinjn[acphase] = 0
  ac dec 20 1m 1g
  let ir = (i(vbrkp) + i(vbrkn))/2
  wrdata loop2_cm_i.$state ir
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  * device noise at 1 MHz in the integrating state, with the sense capacitors back in the cell
  * The chopper is held, so the density includes each device's flicker at 1 MHz.
  if $k = 2
    alter ccsp = 1e-21
    alter ccsn = 1e-21
    alter csxp = 1e-21
    alter csxn = 1e-21
    noise v(outp,outn) vbrkp dec 10 1e6 1e6 1
    print all > loop2_noise.int
    let total = onoise_spectrum^2
    let noise_out_nv = sqrt(total)*1e9
    echo "noise_out_nv = $&noise_out_nv"

    * white part: the total less the flicker of every device that makes any at 1 MHz
    set flicker_terms = ( xmin.msky130_fd_pr__pfet_01v8_lvt.1overf xmip.msky130_fd_pr__pfet_01v8_lvt.1overf xmln.msky130_fd_pr__nfet_01v8_lvt.1overf xmlp.msky130_fd_pr__nfet_01v8_lvt.1overf xmlcn.msky130_fd_pr__nfet_01v8.1overf xmlcp.msky130_fd_pr__nfet_01v8.1overf xmcn.msky130_fd_pr__nfet_01v8_lvt.1overf xmcp.msky130_fd_pr__nfet_01v8_lvt.1overf xmptn.msky130_fd_pr__pfet_01v8_lvt.1overf xmptp.msky130_fd_pr__pfet_01v8_lvt.1overf )
    let flicker = 0
    foreach dev $flicker_terms
      let flicker = flicker + onoise.m.xdut.$dev^2
    end
    let pair = onoise.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xdut.xmip.msky130_fd_pr__pfet_01v8_lvt^2
    let pair_flicker = onoise.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt.1overf^2 + onoise.m.xdut.xmip.msky130_fd_pr__pfet_01v8_lvt.1overf^2
    let white = total - flicker
    let noise_white_nv = sqrt(white)*1e9
    let noise_white_excess = white/(pair - pair_flicker)
    echo "noise_white_nv = $&noise_white_nv"
    echo "noise_white_excess = $&noise_white_excess"
    set noise_white = "$&white"

    * find the highest white density above 1 MHz, where a poorly damped pole pair shows
    noise v(outp,outn) vbrkp dec 20 1e6 1e9 1
    let noise_rms_uv = onoise_total*1e6
    echo "noise_rms_uv = $&noise_rms_uv"
    * the swept run leaves its integral as the current plot, its spectrum just before
    setplot previous
    let white_spectrum = onoise_spectrum^2
    foreach dev $flicker_terms
      let white_spectrum = white_spectrum - onoise.m.xdut.$dev^2
    end
    let peak = vecmax(white_spectrum)
    let at_peak = white_spectrum ge peak
    let noise_peak_mhz = vecmax(frequency*at_peak)/1e6
    let noise_peak_ratio = sqrt(peak/$noise_white)
    echo "noise_peak_mhz = $&noise_peak_mhz"
    echo "noise_peak_ratio = $&noise_peak_ratio"
    let white_density = sqrt(white_spectrum)
    wrdata loop2_noise_white.int white_density
  end
end

let headroom_mv = 1e3*$margin_hold
if $margin_int < $margin_hold
  let headroom_mv = 1e3*$margin_int
end
echo "headroom_mv = $&headroom_mv"
.endc

.end
