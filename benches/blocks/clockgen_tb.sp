* clockgen and ctrl block bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

.include ../../cells/clockgen.spice
.include ../../cells/ctrl.spice
.include ../../cells/bootstrap.spice
.include ../../cells/srlatch.spice

* devices under test
* Each block has its own supply, so that its charge is measured alone.
Xcg vddcg 0 clk outp outn ph1 ph1e ph2 cmpclk clockgen
Xct vddct 0 ph1 ph2 trim5 trim4 trim3 trim2 trim1 trim0 hysten flag
+ gr5 gr4 gr3 gr2 gr1 gr0 grh grr gn5 gn4 gn3 gn2 gn1 gn0 gnh gnr ctrl
Vcg vddcg 0 {vdd}
Vct vddct 0 {vdd}
Vbx vddx 0 {vdd}
Vrefb vrefb 0 0.6

* CLK, TRIM and HYST_EN through 100 Ohm
Vclk clks 0 PULSE({vdd} 0 0.5u 1n 1n 499n 1u)
Rclk clks clk 100
Vtr trs 0 {vdd}
Vtl trls 0 PWL(0 {vdd} 5.2u {vdd} 5.201u 0)
Rt5 trs trim5 100
Rt4 trls trim4 100
Rt3 trls trim3 100
Rt2 trls trim2 100
Rt1 trls trim1 100
Rt0 trls trim0 100
Rhy trs hysten 100

* stand-in comparator
* SEL picks the winner and changes while CLK is high. It is 1 for the decisions at 1.5 and
* 3.5 us and 0 for all others.
Vsel sels 0 PWL(0 0 1.2u 0 1.201u {vdd} 2.2u {vdd} 2.201u 0 3.2u 0 3.201u {vdd} 4.2u {vdd} 4.201u 0)
Rsel sels sel 100
Vselb selbs 0 PWL(0 {vdd} 1.2u {vdd} 1.201u 0 2.2u 0 2.201u {vdd} 3.2u {vdd} 3.201u 0 4.2u 0 4.201u {vdd})
Rselb selbs selb 100
XSAP ckbs cmpclk vddx vddx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSAN ckbs cmpclk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBP rgs cmpclk vddx vddx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBN rgs cmpclk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* the StrongARM's clock inverters
Cckbs ckbs 0 4f
Crgs rgs 0 2f
Cwck cmpclk 0 4f
* decision delay
XD1N dl1 ckbs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD1P dl1 ckbs vddx vddx sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD2N dl2 dl1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD2P dl2 dl1 vddx vddx sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cdl1 dl1 0 5f
Cdl2 dl2 0 5f
* OUTP = NOR3(ckbs, dl2, selb)
XOPN1 outp ckbs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOPN2 outp dl2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOPN3 outp selb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOPP1 op1 selb vddx vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOPP2 op2 dl2 op1 vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOPP3 outp ckbs op2 vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* OUTN = NOR3(ckbs, dl2, sel)
XONN1 outn ckbs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XONN2 outn dl2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XONN3 outn sel 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XONP1 on1 sel vddx vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XONP2 on2 dl2 on1 vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XONP3 outn ckbs on2 vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* output wires, 2 fF in the StrongARM and 3 fF in the monitor
Cwop outp 0 5f
Cwon outn 0 5f

* real SR latch and FLAG's load
XSR vddx 0 outp outn flag srlatch
Cflag flag 0 20f
.ic v(xsr.q)=0 v(xsr.qb)={vdd}

* PH1's and PH2's loads
* The real bootstrap drives C_S as one MIM of 13 x 13 um (about 0.45 pF), and the array's VBOT
* switch pulls VBOT to VREFN, which is ground here.
Xb vddx 0 vmon ph1 vbot vgate bootstrap
Vmsrc vmsrc 0 PWL(0 0 3.2u 0 3.21u 1.5)
Rmon vmsrc vmon 1k
XCS x vbot sky130_fd_pr__cap_mim_m3_1 w=13 l=13
Rx vrefb x 1k
Cwbot vbot 0 20f
XL2A vbot ph2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* PH1's wire
Cwph1 ph1 0 8f
* PH1E's load, S_X and S_Y
XLESX vrefb ph1e vrefb 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XLESY vrefb ph1e vrefb 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
Cwph1e ph1e 0 8f
* PH2's wire
Cwph2 ph2 0 8f
* GRR's and GNR's load, C_R's switches
XGRR vrefb grr vrefb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGNR 0 gnr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cwgrr grr 0 5f
Cwgnr gnr 0 5f
* GR and GN loads, the array's switches
XGR5 vrefb gr5 vrefb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGR4 vrefb gr4 vrefb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGR3 vrefb gr3 vrefb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGR2 vrefb gr2 vrefb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGR1 vrefb gr1 vrefb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGR0 vrefb gr0 vrefb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGRH vrefb grh vrefb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGN5 0 gn5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGN4 0 gn4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGN3 0 gn3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGN2 0 gn2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGN1 0 gn1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGN0 0 gn0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XGNH 0 gnh 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cwgr5 gr5 0 5f
Cwgr4 gr4 0 5f
Cwgr3 gr3 0 5f
Cwgr2 gr2 0 5f
Cwgr1 gr1 0 5f
Cwgr0 gr0 0 5f
Cwgrh grh 0 5f
Cwgn5 gn5 0 5f
Cwgn4 gn4 0 5f
Cwgn3 gn3 0 5f
Cwgn2 gn2 0 5f
Cwgn1 gn1 0 5f
Cwgn0 gn0 0 5f
Cwgnh gnh 0 5f

.csparam vddv={vdd}

.control
set num_threads=1
set noaskquit
save clk ph1e ph1 ph2 cmpclk outp outn flag vmon vbot vgate @m.xb.xms.msky130_fd_pr__nfet_01v8[vth]
+ gr5 gr4 gr3 gr2 gr1 gr0 grh grr gn5 gn4 gn3 gn2 gn1 gn0 gnh gnr xct.hys i(vcg) i(vct)
tran 0.05n 8.6u
let sent = -1
let v50 = vddv/2
let v10 = 0.1*vddv
let v90 = 0.9*vddv
let nfail = 0
let big = 1
* phase gaps, edge times and delays
let g_e1_50 = big
let g_e1_10 = big
let g_12_50 = big
let g_12_10 = big
let g_2e_50 = big
let g_2e_10 = big
let g_21_50 = big
let g_21_10 = big
let d_cmp = 0
let d_dec = 0
let settle = big
let e_p1f = 0
let e_p2r = 0
let e_p2f = 0
let e_p1r = 0
let hys_moves = 0
foreach t0 3u 4u
  let tq = $t0 - 50n
  let tclk_r = sent
  let tpe_f50 = sent
  let tpe_f10 = sent
  let tp1_f50 = sent
  let tp1_f90 = sent
  let tp1_f10 = sent
  let tp2_r50 = sent
  let tp2_r10 = sent
  let tclk_f = sent
  let tcmp_r = sent
  let tp2_f50 = sent
  let tp2_f10 = sent
  let tpe_r50 = sent
  let tpe_r10 = sent
  let tp1_r50 = sent
  let tp1_r10 = sent
  meas tran tclk_r when v(clk)=v50 rise=1 td=$&tq
  meas tran tpe_f50 when v(ph1e)=v50 fall=1 td=$&tq
  meas tran tpe_f10 when v(ph1e)=v10 fall=1 td=$&tq
  meas tran tp1_f50 when v(ph1)=v50 fall=1 td=$&tq
  meas tran tp1_f90 when v(ph1)=v90 fall=1 td=$&tq
  meas tran tp1_f10 when v(ph1)=v10 fall=1 td=$&tq
  meas tran tp2_r50 when v(ph2)=v50 rise=1 td=$&tq
  meas tran tp2_r10 when v(ph2)=v10 rise=1 td=$&tq
  meas tran tclk_f when v(clk)=v50 fall=1 td=$&tq
  meas tran tcmp_r when v(cmpclk)=v50 rise=1 td=$&tq
  meas tran tp2_f50 when v(ph2)=v50 fall=1 td=$&tq
  meas tran tp2_f10 when v(ph2)=v10 fall=1 td=$&tq
  meas tran tpe_r50 when v(ph1e)=v50 rise=1 td=$&tq
  meas tran tpe_r10 when v(ph1e)=v10 rise=1 td=$&tq
  meas tran tp1_r50 when v(ph1)=v50 rise=1 td=$&tq
  meas tran tp1_r10 when v(ph1)=v10 rise=1 td=$&tq
  * check the events' order
  if (tclk_r lt 0) | (tpe_f50 lt tclk_r) | (tpe_f10 lt tpe_f50) | (tp1_f90 lt tpe_f10) | (tp1_f50 lt tp1_f90)
    echo "error: cycle at $t0: CLK rise, PH1E fall, PH1 fall out of order or missing"
    let nfail = nfail + 1
  end
  if (tp1_f10 lt tp1_f50) | (tp2_r10 lt tp1_f10) | (tp2_r50 lt tp2_r10) | (tclk_f lt tp2_r50) | (tcmp_r lt tclk_f)
    echo "error: cycle at $t0: PH1 fall, PH2 rise, CLK fall, CMPCLK rise out of order or missing"
    let nfail = nfail + 1
  end
  if (tp2_f50 lt tcmp_r) | (tp2_f10 lt tp2_f50) | (tpe_r10 lt tp2_f10) | (tpe_r50 lt tpe_r10) | (tp1_r10 lt tp2_f10) | (tp1_r50 lt tp1_r10) | (tp1_r50 gt tclk_r + 1u)
    echo "error: cycle at $t0: PH2 fall, PH1E and PH1 rise out of order or missing"
    let nfail = nfail + 1
  end
  let g = tp1_f50 - tpe_f50
  if g lt g_e1_50
    let g_e1_50 = g
  end
  let g = tp1_f90 - tpe_f10
  if g lt g_e1_10
    let g_e1_10 = g
  end
  let g = tp2_r50 - tp1_f50
  if g lt g_12_50
    let g_12_50 = g
  end
  let g = tp2_r10 - tp1_f10
  if g lt g_12_10
    let g_12_10 = g
  end
  let g = tpe_r50 - tp2_f50
  if g lt g_2e_50
    let g_2e_50 = g
  end
  let g = tpe_r10 - tp2_f10
  if g lt g_2e_10
    let g_2e_10 = g
  end
  let g = tp1_r50 - tp2_f50
  if g lt g_21_50
    let g_21_50 = g
  end
  let g = tp1_r10 - tp2_f10
  if g lt g_21_10
    let g_21_10 = g
  end
  let g = tcmp_r - tclk_f
  if g gt d_cmp
    let d_cmp = g
  end
  let g = tp2_f50 - tclk_f
  if g gt d_dec
    let d_dec = g
  end
  let g = tcmp_r - tp2_r50
  if g lt settle
    let settle = g
  end
  let g = tp1_f50 - tclk_r
  if g gt e_p1f
    let e_p1f = g
  end
  let g = tp2_r50 - tclk_r
  if g gt e_p2r
    let e_p2r = g
  end
  let g = tp2_f50 - tclk_r
  if g gt e_p2f
    let e_p2f = g
  end
  let g = tp1_r50 - tclk_r
  if g gt e_p1r
    let e_p1r = g
  end
  * check that HYS holds through PH2
  let hmin = sent
  let hmax = sent
  meas tran hmin min v(xct.hys) from=$&tp2_r10 to=$&tp2_f10
  meas tran hmax max v(xct.hys) from=$&tp2_r10 to=$&tp2_f10
  if (hmin eq sent) | (hmax eq sent)
    echo "error: cycle at $t0: HYS not measured"
    let nfail = nfail + 1
  else
    if hmax - hmin gt v10
      let hys_moves = hys_moves + 1
    end
  end
end
* check that HYS toggled between the cycles
let h3 = sent
let h4 = sent
meas tran h3 find v(xct.hys) at=3.3u
meas tran h4 find v(xct.hys) at=4.3u
if (h3 eq sent) | (h4 eq sent) | (abs(h3 - h4) lt v50)
  echo "error: HYS did not toggle between the cycles at 3 and 4 us"
  let nfail = nfail + 1
end
* bootstrap gate fall against PH2's rise
let vth = @m.xb.xms.msky130_fd_pr__nfet_01v8[vth]
let vlow = (v(vbot) + v(vmon) - abs(v(vbot) - v(vmon)))/2
let offg = v(vgate) - vlow - vth
let gap_vgate_ph2 = big
foreach t0 3u 4u
  let tq = $t0 - 50n
  let tg = sent
  let tp = sent
  meas tran tg when offg=0 fall=1 td=$&tq
  meas tran tp when v(ph2)=v10 rise=1 td=$&tq
  if (tg eq sent) | (tp eq sent) | (tg gt $t0 + 100n)
    echo "error: cycle at $t0: the bootstrap's gate fall or PH2's rise not found"
    let nfail = nfail + 1
  else
    if tp - tg lt gap_vgate_ph2
      let gap_vgate_ph2 = tp - tg
    end
  end
end
* GRR's lag behind PH2
let grr_lag = big
foreach t0 3u 4u
  let tq = $t0 - 50n
  let tp = sent
  let tr = sent
  meas tran tp when v(ph2)=v50 rise=1 td=$&tq
  meas tran tr when v(grr)=v50 rise=1 td=$&tq
  if (tp eq sent) | (tr eq sent) | (tr lt tp) | (tr gt $t0 + 100n)
    echo "error: cycle at $t0: GRR's rise not found after PH2's"
    let nfail = nfail + 1
  else
    if tr - tp lt grr_lag
      let grr_lag = tr - tp
    end
  end
end
* GR and GN break-before-make
* A missing edge ends the run, because the bench is broken. A lost order is a figure of the
* circuit and is counted in bbm_lost.
let g_grgn = big
let bbm_lost = 0
* the same at the switches' thresholds, GN 0.3 V and GR 0.9 V
let g_grgn_sw = big
foreach b 5 4 3 2 1 0 h r
  foreach t0 3u 4u
    let tnf = sent
    let trr = sent
    let trf = sent
    let tnr = sent
    meas tran tnf when v(gn$b)=v10 fall=1 td=$t0
    meas tran trr when v(gr$b)=v10 rise=1 td=$t0
    meas tran trf when v(gr$b)=v10 fall=1 td=$t0
    meas tran tnr when v(gn$b)=v10 rise=1 td=$t0
    if (tnf lt $t0) | (trr lt $t0) | (trf lt trr) | (tnr lt $t0) | (tnr gt $t0 + 1u)
      * the HYS pair switches in one of the two cycles only
      strcmp isnoth $b h
      if $isnoth ne 0
        echo "error: bit $b at $t0: GR/GN edges missing"
        let nfail = nfail + 1
      end
    else
      let sna = sent
      let sra = sent
      let srf = sent
      let snr = sent
      meas tran sna when v(gn$b)=0.3 fall=1 td=$t0
      meas tran sra when v(gr$b)=0.9 rise=1 td=$t0
      meas tran srf when v(gr$b)=0.9 fall=1 td=$t0
      meas tran snr when v(gn$b)=0.3 rise=1 td=$t0
      if (sna lt $t0) | (sra lt $t0) | (srf lt $t0) | (snr lt $t0)
        echo "error: bit $b at $t0: GR/GN threshold crossings missing"
        let nfail = nfail + 1
      else
        if sra - sna lt g_grgn_sw
          let g_grgn_sw = sra - sna
        end
        if snr - srf lt g_grgn_sw
          let g_grgn_sw = snr - srf
        end
      end
      let g = trr - tnf
      if g lt 0
        let bbm_lost = bbm_lost + 1
      end
      if g lt g_grgn
        let g_grgn = g
      end
      let g = tnr - trf
      if g lt 0
        let bbm_lost = bbm_lost + 1
      end
      if g lt g_grgn
        let g_grgn = g
      end
    end
  end
end
* check that the HYS pair switched
let tnf = sent
meas tran tnf when v(gnh)=v10 fall=1 td=3u
if (tnf eq sent) | (tnf gt 5u)
  echo "error: the HYS pair never switched"
  let nfail = nfail + 1
end
* TRIM change inside PH2
let g_trim = big
foreach b 4 3 2 1 0
  let trf = sent
  let tnr = sent
  meas tran trf when v(gr$b)=v10 fall=1 td=5.1u
  meas tran tnr when v(gn$b)=v10 rise=1 td=5.1u
  if (trf eq sent) | (tnr eq sent) | (trf gt 5.3u) | (tnr gt 5.3u)
    echo "error: bit $b: the TRIM change at 5.2 us: GR's fall or GN's rise missing"
    let nfail = nfail + 1
  else
    if tnr lt trf
      let bbm_lost = bbm_lost + 1
    end
    if tnr - trf lt g_trim
      let g_trim = tnr - trf
    end
  end
end
* check that FLAG follows the stand-in
let fl3 = sent
let fl4 = sent
let fl7 = sent
meas tran fl3 find v(flag) at=3.9u
meas tran fl4 find v(flag) at=4.9u
meas tran fl7 find v(flag) at=7.9u
if (fl3 eq sent) | (fl4 eq sent) | (fl7 eq sent) | (abs(fl3 - fl4) lt v50) | (fl7 gt v10)
  echo "error: FLAG did not follow the stand-in comparator"
  let nfail = nfail + 1
end
* charge a cycle, worst case and code 32
let qcg = sent
let qct = sent
let qcg32 = sent
let qct32 = sent
meas tran qcg integ i(vcg) from=3u to=5u
meas tran qct integ i(vct) from=3u to=5u
meas tran qcg32 integ i(vcg) from=6u to=8u
meas tran qct32 integ i(vct) from=6u to=8u
if (qcg eq sent) | (qct eq sent) | (qcg32 eq sent) | (qct32 eq sent)
  echo "error: a charge measure failed"
  let nfail = nfail + 1
end
if nfail gt 0
  echo "error: $&nfail checks failed"
  quit 1
end
let g_e1_50_ns = g_e1_50*1e9
let g_e1_10_ns = g_e1_10*1e9
let g_12_50_ns = g_12_50*1e9
let g_12_10_ns = g_12_10*1e9
let g_2e_50_ns = g_2e_50*1e9
let g_2e_10_ns = g_2e_10*1e9
let g_21_50_ns = g_21_50*1e9
let g_21_10_ns = g_21_10*1e9
let d_cmp_ns = d_cmp*1e9
let d_dec_ns = d_dec*1e9
let settle_ns = settle*1e9
let t_ph1_fall_ns = e_p1f*1e9
let t_ph2_rise_ns = e_p2r*1e9
let t_ph2_fall_ns = e_p2f*1e9
let t_ph1_rise_ns = e_p1r*1e9
let gap_vgate_ph2_ns = gap_vgate_ph2*1e9
let g_grgn_ns = g_grgn*1e9
let grr_lag_ns = grr_lag*1e9
let g_trim_ns = g_trim*1e9
let hys_moves_in_ph2 = hys_moves
let bbm_lost_10pct = bbm_lost
let g_grgn_sw_ns = g_grgn_sw*1e9
let q_clockgen_worst_fc = -qcg/2*1e15
let q_ctrl_worst_fc = -qct/2*1e15
let q_clockgen_code32_fc = -qcg32/2*1e15
let q_ctrl_code32_fc = -qct32/2*1e15
let i_clockgen_code32_ua = -qcg32/2*1e6
let i_ctrl_code32_ua = -qct32/2*1e6
echo "RESULTS"
print g_e1_50_ns
print g_e1_10_ns
print g_12_50_ns
print g_12_10_ns
print g_2e_50_ns
print g_2e_10_ns
print g_21_50_ns
print g_21_10_ns
print d_cmp_ns
print d_dec_ns
print settle_ns
print t_ph1_fall_ns
print t_ph2_rise_ns
print t_ph2_fall_ns
print t_ph1_rise_ns
print gap_vgate_ph2_ns
print g_grgn_ns
print grr_lag_ns
print g_trim_ns
print bbm_lost_10pct
print g_grgn_sw_ns
print hys_moves_in_ph2
print q_clockgen_worst_fc
print q_ctrl_worst_fc
print q_clockgen_code32_fc
print q_ctrl_code32_fc
print i_clockgen_code32_ua
print i_ctrl_code32_ua
.endc
.end
