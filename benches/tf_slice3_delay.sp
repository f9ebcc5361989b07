* tf_slice3 decision-delay bench: the drawn slices 12, 13 and 14 (one leaf block, simulated as
* its extraction) with their real neighbours as transistors: tf_bias (VBN VBP VCN VCP VBC from the
* bench's 8 uA IREF) and tf_split (VGP from IIN), and on VGP the other 12 PMOS branches of tf_core.
*
* Figures printed (architecture.md, delay.t_dec_ns, for the drawn slices):
*   t_dec_ns       worst of the 12 delays below, ns
*   th_ua_K        slice K's own threshold T'_K at trim code 4, found first at DC in the same deck
*                  (V[K] at VDD/2; bisection on operating points to 0.013 uA within +-1.7 uA of
*                  the nominal code-4 threshold), uA; one outside that bracket fails the run
*   t_up_K, t_dn_K near steps T'_K - 2 -> T'_K + 2 uA and back, ns
*   far_up_K       far step 0 -> T'_K + 2 uA, ns
*   far_dn_K       far step 60 -> T'_K - 2 uA, ns
* A step's delay runs from the midpoint of its 1 ns edge to V[K] crossing VDD/2 in the step's
* direction, within the 20 ns that the level holds; a missing crossing is a failed measure, which
* fails the run. The run also fails if V[K] reads 1 at its bracket's low end or 0 at its high end
* before the bisection, or the wrong side of T'_K at the end of any of its seven levels in the
* transient (a threshold that crosses and falls back, or a slice in another DC state).
*
* Schedule (one transient, thresholds from the sweep by alterparam and reset): from IIN = 0, for
* K = 12, 13, 14 in turn, 132 ns each: T'-2 (12 ns), T'+2, T'-2, 0, T'+2, 60, T'-2 uA (20 ns each).
* Time step at most 0.25 ns, as the delay bench of signoff/tatflash.toml.
*
* Bench conditions (architecture.md, "Benches and figures"): supplies through 1 Ohm and 1 nH; IREF
* 8 uA || 10 MOhm || 0.5 pF; IIN from an ideal source with 1 ns edges, || 200 fF || 10 MOhm; trim
* code 4 (100) on the three slices, each pin through 100 Ohm; each comparator output loaded by 10 fF
* of wire and the load of its capture flip-flop's D pin, a kit sky130_fd_sc_hd__inv_1 with its output
* open (gates about twice the flip-flop's D-pin pair; doc/notes/bench-flop-load.md). The neighbours carry what tf_core gives them: its estimated wire loads on VGP and the bias
* lines, its kit MIM decoupling, and the gate load of the other 12 branches on VGP (tf_branch's devices, drains
* on VSSA: the cascode holds the mirror device's drain, so the load on VGP is the core's). The bias
* lines do not carry the other 12 slices' trim DACs and reference units (static loads behind the
* decoupling).

* supplies: ideal source, then 1 Ohm and 1 nH into each pin
Vsup vsup 0 {vdd}
Rpa vsup pa 1
Lpa pa VDDA 1n
Rga 0 ga 1
Lga ga VSSA 1n
* VDD/2, the crossing level of the measures (bench only)
Vh vh 0 {vdd/2}

* reference current 8 uA into IREF, with its source's 10 MOhm || 0.5 pF
Iref 0 IREF 8u
Rref IREF 0 10meg
Cref IREF 0 0.5p

* neighbours: bias and input splitter
* the neighbours' schematics, included by the bench (they are not drawn; the configuration lists
* only the drawn block and the cells of its own schematic)
.include $ROOT/cells/tf_bias.spice
.include $ROOT/cells/tf_split.spice
Xbias VDDA VSSA IREF VBN VBP VCN VCP VBC tf_bias
Xsplit VDDA VSSA IIN VBP VCP VCN VGP tf_split

* the drawn block
Xdut VDDA VSSA VGP VCP VBN VCN VBP VBC T44 T43 T42 T41 T40 T39 T38 T37 T36 V14 V13 V12 tf_slice3

* the other 12 branches of tf_core on VGP: tf_branch's two devices, 12 of each as one kit instance
* (m = mult = 12; they add at all four terminals), drains on VSSA
XLM ls VGP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=12 mult=12
XLC VSSA VCP ls VDDA sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=12 mult=12

* the other 12 branches of tf_core on VGP

* tf_core's estimated wiring and kit MIM decoupling on VGP, the bias lines and the supply
Cw_vgp VGP VDDA 30f
Cw_vbn VBN VSSA 30f
Cw_vcn VCN VSSA 30f
Cw_vbp VBP VDDA 30f
Cw_vcp VCP VDDA 30f
Cw_vbc VBC VSSA 30f
Cw_iin IIN VSSA 5f
Xcd0 VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcd1 VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcd2 VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcd3 VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcb_vbn VBN VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcb_vcn VCN VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcb_vbp VDDA VBP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcb_vcp VDDA VCP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcb_vbc VBC VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* trim code 4 (100) on each slice, each pin through 100 Ohm
Rt44 vsup T44 100
Rt43 0 T43 100
Rt42 0 T42 100
Rt41 vsup T41 100
Rt40 0 T40 100
Rt39 0 T39 100
Rt38 vsup T38 100
Rt37 0 T37 100
Rt36 0 T36 100

* outputs: 10 fF of wire and the capture flip-flop's D-pin load (kit inv_1: A VGND VNB VPB VPWR Y)
Cw12 V12 0 10f
Cw13 V13 0 10f
Cw14 V14 0 10f
Xdl12 V12 0 0 vsup vsup dl12 sky130_fd_sc_hd__inv_1
Xdl13 V13 0 0 vsup vsup dl13 sky130_fd_sc_hd__inv_1
Xdl14 V14 0 0 vsup vsup dl14 sky130_fd_sc_hd__inv_1

* IIN: the sweep source (zero in the transient) and the step source (zero in the sweep), in
* parallel with the bitline's 200 fF || 10 MOhm. The thresholds th12..th14 (A) are set from the
* sweep before the transient; these values are only placeholders.
.param th12=49.3u th13=53.3u th14=57.3u
Isw 0 IIN dc 0
Iin 0 IIN pwl(0 0 1n 0 2n {th12-2u} 13n {th12-2u} 14n {th12+2u} 33n {th12+2u} 34n {th12-2u}
+ 53n {th12-2u} 54n 0 73n 0 74n {th12+2u} 93n {th12+2u} 94n 60u 113n 60u 114n {th12-2u}
+ 133n {th12-2u} 134n {th13-2u} 145n {th13-2u} 146n {th13+2u} 165n {th13+2u} 166n {th13-2u}
+ 185n {th13-2u} 186n 0 205n 0 206n {th13+2u} 225n {th13+2u} 226n 60u 245n 60u 246n {th13-2u}
+ 265n {th13-2u} 266n {th14-2u} 277n {th14-2u} 278n {th14+2u} 297n {th14+2u} 298n {th14-2u}
+ 317n {th14-2u} 318n 0 337n 0 338n {th14+2u} 357n {th14+2u} 358n 60u 377n 60u 378n {th14-2u})
Rin IIN 0 10meg
Cin IIN 0 200f

.control
set num_threads=1
save v(V12) v(V13) v(V14) v(vh)
* 1. the slices' own thresholds at code 4, by bisection on DC operating points: 8 halvings of a
*    bracket of +-1.7 uA about each nominal code-4 threshold (k + 0.5) LSB - 0.5 uA, to 0.013 uA,
*    after checking that V[k] reads 0 at the bracket's low end and 1 at its high end.
*    (A dc sweep here falls back to gmin stepping at every point under signoff's ngspice
*    settings, about 2 s a point on the extraction: doc/notes/layout-three-slices.md.)
*    Each op makes a new plot: lo, hi, mid and s are made here in the constants' plot, which every
*    plot sees, and the results come back through shell variables.
let lo = 0
let hi = 0
let mid = 0
let s = 0
foreach k 12 13 14
  let lo = ($k + 0.5) * 4u - 2.2u
  let hi = lo + 3.4u
  set blo = "$&lo"
  set bhi = "$&hi"
  alter isw dc = $blo
  op
  if v(V$k) > v(vh)
    echo Error: V$k reads 1 at the low end of its bracket, $blo A
    quit 1
  end
  alter isw dc = $bhi
  op
  if v(V$k) < v(vh)
    echo Error: V$k reads 0 at the high end of its bracket, $bhi A
    quit 1
  end
  let lo = $blo
  let hi = $bhi
  repeat 8
    let mid = (lo + hi) / 2
    alter isw dc = $&mid
    op
    if v(V$k) > v(vh)
      let hi = mid
    else
      let lo = mid
    end
  end
  let s = (lo + hi) / 2
  set sv$k = "$&s"
end
let s12 = $sv12
let s13 = $sv13
let s14 = $sv14
alter isw dc = 0
let th_ua_12 = s12 * 1e6
let th_ua_13 = s13 * 1e6
let th_ua_14 = s14 * 1e6
print th_ua_12 th_ua_13 th_ua_14
alterparam th12 = $&s12
alterparam th13 = $&s13
alterparam th14 = $&s14
reset
* 2. the steps. Slice k's 132 ns start at o = (k - 12) x 132 ns; its levels, each reached by a
*    1 ns edge: T'-2 from o+2 ns, then from o+14, o+34, o+54, o+74, o+94, o+114 ns T'+2, T'-2, 0,
*    T'+2, 60, T'-2 uA. A delay runs from the edge's midpoint (o+13.5, o+33.5, o+73.5, o+113.5)
*    to V[k] crossing VDD/2 before its level ends. V[k] must also read the level's side of T'
*    (0 below, 1 above) 0.2 ns before each of the seven levels ends: an output that crossed and
*    fell back, or that sits in another DC state, fails the run.
tran 0.05n 397n 0 0.25n
compose ends values 12.8n 32.8n 52.8n 72.8n 92.8n 112.8n 132.8n
compose side values 0 1 0 0 1 1 0
let half = v(vh)[0]
let t_dec_ns = 0
foreach k 12 13 14
  let o = ($k - 12) * 132n
  let a = o + 13n
  let b = o + 33n
  meas tran x_t_up_$k when v(V$k)=v(vh) rise=1 from=$&a to=$&b
  let t_up_$k = (x_t_up_$k - a - 0.5n) * 1e9
  if t_up_$k > t_dec_ns
    let t_dec_ns = t_up_$k
  end
  let a = o + 33n
  let b = o + 53n
  meas tran x_t_dn_$k when v(V$k)=v(vh) fall=1 from=$&a to=$&b
  let t_dn_$k = (x_t_dn_$k - a - 0.5n) * 1e9
  if t_dn_$k > t_dec_ns
    let t_dec_ns = t_dn_$k
  end
  let a = o + 73n
  let b = o + 93n
  meas tran x_far_up_$k when v(V$k)=v(vh) rise=1 from=$&a to=$&b
  let far_up_$k = (x_far_up_$k - a - 0.5n) * 1e9
  if far_up_$k > t_dec_ns
    let t_dec_ns = far_up_$k
  end
  let a = o + 113n
  let b = o + 133n
  meas tran x_far_dn_$k when v(V$k)=v(vh) fall=1 from=$&a to=$&b
  let far_dn_$k = (x_far_dn_$k - a - 0.5n) * 1e9
  if far_dn_$k > t_dec_ns
    let t_dec_ns = far_dn_$k
  end
  let j = 0
  while j < 7
    let t = o + ends[j]
    let lv = 1e3
    meas tran lv find v(V$k) at=$&t
    if lv > 100 or lv < -1
      echo Error: V$k was not read at $&t s
      quit 1
    end
    if (lv > half) ne side[j]
      echo Error: V$k reads the wrong side of its threshold at $&t s
      quit 1
    end
    let j = j + 1
  end
end
print t_dec_ns
print t_up_12 t_dn_12 far_up_12 far_dn_12
print t_up_13 t_dn_13 far_up_13 far_dn_13
print t_up_14 t_dn_14 far_up_14 far_dn_14
.endc
.end
