clkgen phases with the core's loads
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/clkgen.spice
.param vdd=1.2 vddd=1.2 mode=1
.param tclk={mode > 0.5 ? 81.38e-9 : 325.52e-9}
.options method=gear reltol=1e-4 noopiter

* SUPPLIES
* clkgen has its own VDDD source, so its current excludes the load cells.
vddd vddd 0 {vddd}
vdd_load vdd_load 0 {vddd}
vdda vdda 0 {vdd}
vcm vcm 0 0.6

* CLOCK WITH 0.5 NS EDGES THROUGH 50 OHM
vclk clk_src 0 pulse(0 {vddd} 10n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clk_src clk 50

xdut clk p1 p1b p1a p1ab p2 p2b p2a p2ab stb vddd 0 clkgen

* SWITCH GATE LOADS
* Kit devices with source and drain at VCM stand for the transmission gates.
* P1, P1B: 16 input gates of 30u (int1) and 16 of 6u (int2), and 4u of CMFB switches per OTA.
xl_p1 vcm p1 vcm 0 sg13_lv_nmos w=584u l=0.13u ng=64 m=1
xl_p1b vcm p1b vcm vdda sg13_lv_pmos w=584u l=0.13u ng=64 m=1
* P1A, P1AB, P2A, P2AB: top-plate gates estimated at 100u a side for int1 and 20u for int2.
xl_p1a vcm p1a vcm 0 sg13_lv_nmos w=240u l=0.13u ng=24 m=1
xl_p1ab vcm p1ab vcm vdda sg13_lv_pmos w=240u l=0.13u ng=24 m=1
xl_p2a vcm p2a vcm 0 sg13_lv_nmos w=240u l=0.13u ng=24 m=1
xl_p2ab vcm p2ab vcm vdda sg13_lv_pmos w=240u l=0.13u ng=24 m=1
* P2, P2B: CMFB switches of both OTAs, and the 16 DAC gates below.
xl_p2 vcm p2 vcm 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xl_p2b vcm p2b vcm vdda sg13_lv_pmos w=8u l=0.13u ng=2 m=1
* STB: 12 NMOS-input comparators (4u tail, 5 x 0.5u reset) and 4 PMOS-input ones (an inv_1 each).
xl_stbn 0 stb 0 0 sg13_lv_nmos w=48u l=0.13u ng=12 m=1
xl_stbp vdda stb vdda vdda sg13_lv_pmos w=30u l=0.13u ng=30 m=1
xl_stb1 stbb1 stb vdd_load 0 sg13g2_inv_1
xl_stb2 stbb2 stb vdd_load 0 sg13g2_inv_1
xl_stb3 stbb3 stb vdd_load 0 sg13g2_inv_1
xl_stb4 stbb4 stb vdd_load 0 sg13g2_inv_1

* DAC GATES ON P2, HALF OF THE BITS HIGH
xg0h hib0 p2 vdd_load vdd_load 0 sg13g2_nand2_2
xg0l lob0 p2 0 vdd_load 0 sg13g2_nand2_2
xg1h hib1 p2 vdd_load vdd_load 0 sg13g2_nand2_2
xg1l lob1 p2 0 vdd_load 0 sg13g2_nand2_2
xg2h hib2 p2 vdd_load vdd_load 0 sg13g2_nand2_2
xg2l lob2 p2 0 vdd_load 0 sg13g2_nand2_2
xg3h hib3 p2 vdd_load vdd_load 0 sg13g2_nand2_2
xg3l lob3 p2 0 vdd_load 0 sg13g2_nand2_2
xg4h hib4 p2 0 vdd_load 0 sg13g2_nand2_2
xg4l lob4 p2 vdd_load vdd_load 0 sg13g2_nand2_2
xg5h hib5 p2 0 vdd_load 0 sg13g2_nand2_2
xg5l lob5 p2 vdd_load vdd_load 0 sg13g2_nand2_2
xg6h hib6 p2 0 vdd_load 0 sg13g2_nand2_2
xg6l lob6 p2 vdd_load vdd_load 0 sg13g2_nand2_2
xg7h hib7 p2 0 vdd_load 0 sg13g2_nand2_2
xg7l lob7 p2 vdd_load vdd_load 0 sg13g2_nand2_2

* WIRE LOADS AS IN THE CORE
xw_p1 p1 0 cparasitic C=60f
xw_p1b p1b 0 cparasitic C=60f
xw_p1a p1a 0 cparasitic C=30f
xw_p1ab p1ab 0 cparasitic C=30f
xw_p2 p2 0 cparasitic C=40f
xw_p2b p2b 0 cparasitic C=30f
xw_p2a p2a 0 cparasitic C=30f
xw_p2ab p2ab 0 cparasitic C=30f
xw_stb stb 0 cparasitic C=40f

.save v(vddd) v(clk) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(p2a) v(p2ab) v(stb) i(vddd)
.tran 100p {10n + 4.6*tclk} 0 100p

.control
run
* Cycles 2 to 4 are measured. Each gap runs from the last 50% crossing of the phase that ends
* to the first of the phase that starts, over the plain, early and complementary lines.
meas tran supply find v(vddd) at=1n
let half = supply / 2
set level = "$&half"
let gap_min = 1
let gap_max = 0
let delay_min = 1
let advance_min = 1
let phase_min = 1
let failed = 0
let k = 2
while k <= 4
  set n = "$&k"
  foreach name t_clk t_p1r t_p1ar t_p1bf t_p1abf t_stbr t_p2f t_p2af t_p2br t_p2abr t_p1f t_p1af t_p1br t_p1abr t_p2r t_p2ar t_p2bf t_p2abf t_p2next
    let $name = -1
  end
  meas tran t_clk when v(clk)=$level rise=$n
  meas tran t_p1r when v(p1)=$level rise=$n
  meas tran t_p1ar when v(p1a)=$level rise=$n
  meas tran t_p1bf when v(p1b)=$level fall=$n
  meas tran t_p1abf when v(p1ab)=$level fall=$n
  meas tran t_stbr when v(stb)=$level rise=$n
  meas tran t_p2f when v(p2)=$level fall=$n
  meas tran t_p2af when v(p2a)=$level fall=$n
  meas tran t_p2br when v(p2b)=$level rise=$n
  meas tran t_p2abr when v(p2ab)=$level rise=$n
  meas tran t_p1f when v(p1)=$level fall=$n
  meas tran t_p1af when v(p1a)=$level fall=$n
  meas tran t_p1br when v(p1b)=$level rise=$n
  meas tran t_p1abr when v(p1ab)=$level rise=$n
  meas tran t_p2r when v(p2)=$level rise=$n
  meas tran t_p2ar when v(p2a)=$level rise=$n
  meas tran t_p2bf when v(p2b)=$level fall=$n
  meas tran t_p2abf when v(p2ab)=$level fall=$n
  let next = k + 1
  set m = "$&next"
  meas tran t_p2next when v(p2)=$level fall=$m
  foreach name t_clk t_p1r t_p1ar t_p1bf t_p1abf t_stbr t_p2f t_p2af t_p2br t_p2abr t_p1f t_p1af t_p1br t_p1abr t_p2r t_p2ar t_p2bf t_p2abf t_p2next
    if $name < 0
      let failed = failed + 1
      echo "error: $name not found in cycle $n"
    end
  end

  compose values1 values $&t_p1r $&t_p1ar $&t_p1bf $&t_p1abf
  compose values2 values $&t_p2f $&t_p2af $&t_p2br $&t_p2abr
  compose values3 values $&t_p2r $&t_p2ar $&t_p2bf $&t_p2abf
  compose values4 values $&t_p1f $&t_p1af $&t_p1br $&t_p1abr
  let arrive1 = vecmin(values1)
  let leave2 = vecmax(values2)
  let arrive2 = vecmin(values3)
  let leave1 = vecmax(values4)
  let gap1 = arrive1 - leave2
  let gap2 = arrive2 - leave1
  compose running values $&gap_min $&gap1 $&gap2
  let gap_min = vecmin(running)
  compose running values $&gap_max $&gap1 $&gap2
  let gap_max = vecmax(running)
  let delay = vecmin(values1) - t_clk
  let strobe = t_stbr - t_clk
  compose running values $&delay_min $&delay $&strobe
  let delay_min = vecmin(running)
  let advance1 = t_p1f - t_p1af
  let advance2 = t_p1br - t_p1abr
  let advance3 = t_p2f - t_p2af
  let advance4 = t_p2br - t_p2abr
  compose running values $&advance_min $&advance1 $&advance2 $&advance3 $&advance4
  let advance_min = vecmin(running)
  let phase1 = t_p1f - t_p1r
  let phase2 = t_p2next - t_p2r
  compose running values $&phase_min $&phase1 $&phase2
  let phase_min = vecmin(running)
  if k = 2
    let t_first = t_clk
  end
  let k = k + 1
end

* Supply current over the three measured cycles
let t_last = -1
meas tran t_last when v(clk)=$level rise=5
if t_last < 0
  let failed = failed + 1
  echo "error: fifth clock edge not found"
end
meas tran idd_avg avg i(vddd) from=$&t_first to=$&t_last

if failed = 0
  let gap_min_ns = gap_min * 1e9
  let gap_max_ns = gap_max * 1e9
  let p1_delay_ns = delay_min * 1e9
  let advance_ns = advance_min * 1e9
  let phase_ns = phase_min * 1e9
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "p1_delay_ns = $&p1_delay_ns"
  echo "advance_ns = $&advance_ns"
  echo "phase_ns = $&phase_ns"
  let idd_ua = -idd_avg * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
