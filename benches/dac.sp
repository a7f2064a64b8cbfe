dac_unit bottom-plate settling, 300 fF and 50 fF units
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/dac_unit.spice
.param vdd=1.2 vddd=1.2 mode=1
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_src 0 0.8
vrefn refn_src 0 0.4
vcm cm_src 0 0.6
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10
rcm cm_src vcm 10

* INPUT: 0.8/0.4 V, then 0.4/0.8 V, then both at VCM, changed while P1 is low
vinp inp_src 0 pwl(0 0.8 159n 0.8 159.5n 0.4 239n 0.4 239.5n 0.6)
vinn inn_src 0 pwl(0 0.4 159n 0.4 159.5n 0.8 239n 0.8 239.5n 0.6)
rinp inp_src inp 50
rinn inn_src inn 50

* SWITCH CONTROLS THROUGH KIT BUFFERS
* Phase 1 at 2-38 ns of each 80 ns cycle, phase 2 at 40-78 ns. LO in cycles 1 and 4, HI in cycles 2 and 3.
vp1 p1_in 0 pulse(0 {vddd} 2n 0.5n 0.5n 35.5n 80n)
vhi hi_in 0 pwl(0 0 120n 0 120.5n {vddd} 158n {vddd} 158.5n 0 200n 0 200.5n {vddd} 238n {vddd} 238.5n 0)
vlo lo_in 0 pwl(0 0 40n 0 40.5n {vddd} 78n {vddd} 78.5n 0 280n 0 280.5n {vddd} 318n {vddd} 318.5n 0)
xbp1 p1 p1_in vddd 0 sg13g2_buf_4
xip1 p1b p1_in vddd 0 sg13g2_inv_4
xbhi hi hi_in vddd 0 sg13g2_buf_4
xihi hib hi_in vddd 0 sg13g2_inv_4
xblo lo lo_in vddd 0 sg13g2_buf_4
xilo lob lo_in vddd 0 sg13g2_inv_4

* UNITS, TOP PLATES HELD AT VCM
xlarge inp inn vcm vcm vrefp vrefn p1 p1b hi hib lo lob vdda 0 dac_unit cap_side=14u input_w=30u input_ng=3 ref_w=10u ref_ng=1
xsmall inp inn vcm vcm vrefp vrefn p1 p1b hi hib lo lob vdda 0 dac_unit cap_side=5.72u input_w=6u input_ng=1 ref_w=1.7u ref_ng=1

.save v(xlarge.botp) v(xlarge.botn) v(xsmall.botp) v(xsmall.botn)
.tran 10p 320n 0 20p

.control
run
* Each window starts at the controlling edge and ends 0.5 ns before it closes. Settling is the last time
* that the plate is outside 0.1% of its own step around the value that it reaches at the window's end.
compose starts values 40e-9 82e-9 162e-9 200e-9 242e-9 280e-9
compose stops values 77.5e-9 117.5e-9 197.5e-9 237.5e-9 277.5e-9 317.5e-9
let worst_large = 0
let worst_small = 0
let failed = 0
foreach node xlarge.botp xlarge.botn xsmall.botp xsmall.botn
  let k = 0
  while k < 6
    let t0 = starts[k]
    let t1 = stops[k]
    set window_from = $&t0
    set window_to = $&t1
    meas tran v_begin find v($node) at=$window_from
    meas tran v_end find v($node) at=$window_to
    let band = 1e-3 * abs(v_end - v_begin)
    set band_level = $&band
    let error = abs(v($node) - v_end)
    let ts = -1
    meas tran ts when error=$band_level cross=last from=$window_from to=$window_to
    if ts < 0
      let failed = failed + 1
      echo "error: $node did not reach its 0.1% band in window $&k"
    end
    let settle = (ts - t0) * 1e9
    if $node eq 'xlarge.botp' | $node eq 'xlarge.botn'
      if settle > worst_large
        let worst_large = settle
      end
    else
      if settle > worst_small
        let worst_small = settle
      end
    end
    let k = k + 1
  end
end
if failed = 0
  echo "settle_300f_ns = $&worst_large"
  echo "settle_50f_ns = $&worst_small"
  if worst_large > worst_small
    echo "settle_ns = $&worst_large"
  else
    echo "settle_ns = $&worst_small"
  end
end
.endc
.end
