Input register: clock to q, setup and hold

* Times are taken at the pins: clk, after the testbench's clock buffer, and d, after the
* data buffer.

* supply
vdd vdd 0 {vdd}

* clock, rising at 0.5 ns and at 0.5 ns + period, as phases.spice drives the clk pin
.param period=4n
vclk_s clk_s 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
xclk_drv clk clk_s vdd 0 sg13g2_buf_4

* clock buffer and phase generator, as tools/make_macro.py writes them
xclk_buf clk_b clk vdd 0 sg13g2_buf_8
xck_n_gen ck_n clk_b vdd 0 sg13g2_inv_16
xck_gen ck ck_n vdd 0 sg13g2_inv_8
cwire_ck ck 0 15f
cwire_ck_n ck_n 0 15f

* clock gates of the other 23 registers, lumped, 23 times each phase's gate widths in the cell
xck_load_n 0 ck 0 0 sg13_lv_nmos w=21.85u l=0.13u as=5.244p ad=5.244p ps=44.18u pd=44.18u
xck_load_p vdd ck vdd vdd sg13_lv_pmos w=13.8u l=0.13u as=3.312p ad=3.312p ps=28.08u pd=28.08u
xck_n_load_n 0 ck_n 0 0 sg13_lv_nmos w=13.8u l=0.13u as=3.312p ad=3.312p ps=28.08u pd=28.08u
xck_n_load_p vdd ck_n vdd vdd sg13_lv_pmos w=40.25u l=0.13u as=9.66p ad=9.66p ps=80.98u pd=80.98u

* data, through a kit buffer as the stimulus drives the macro's inputs
* The searches below move its edges. At rest it changes at the falling clock edge before the
* edge under test, half a cycle ahead, as in every bench.
vd_s d_s 0 pulse(0 {vdd} {2.5n-50p} 100p 100p 100n 200n)
xd_drv d d_s vdd 0 sg13g2_buf_1

* register, as xreg_addr0 in the macro
xdut d ck ck_n q q_n vdd 0 register

* its loads: q is a0 on la0 and la2, q_n is a0_n on la1 and la3
* The other NOR2 input is held low, so that each gate's output switches with the register,
* and each predecoded line carries four wordline drivers' a inputs (1.8 um each).
xdec_la0 la0 0 q   vdd 0 sg13g2_nor2_2
xdec_la2 la2 0 q   vdd 0 sg13g2_nor2_2
xdec_la1 la1 0 q_n vdd 0 sg13g2_nor2_2
xdec_la3 la3 0 q_n vdd 0 sg13g2_nor2_2
xla0_load_n 0 la0 0 0 sg13_lv_nmos w=4.8u l=0.13u as=1.152p ad=1.152p ps=10.08u pd=10.08u
xla0_load_p vdd la0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.576p ad=0.576p ps=5.28u pd=5.28u
xla1_load_n 0 la1 0 0 sg13_lv_nmos w=4.8u l=0.13u as=1.152p ad=1.152p ps=10.08u pd=10.08u
xla1_load_p vdd la1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.576p ad=0.576p ps=5.28u pd=5.28u
xla2_load_n 0 la2 0 0 sg13_lv_nmos w=4.8u l=0.13u as=1.152p ad=1.152p ps=10.08u pd=10.08u
xla2_load_p vdd la2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.576p ad=0.576p ps=5.28u pd=5.28u
xla3_load_n 0 la3 0 0 sg13_lv_nmos w=4.8u l=0.13u as=1.152p ad=1.152p ps=10.08u pd=10.08u
xla3_load_p vdd la3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.576p ad=0.576p ps=5.28u pd=5.28u

.csparam supply={vdd}
.csparam period={period}

* search range of the data edge against the clock edge at the sources, in seconds: before
* the clock edge for setup, after it for hold; a larger value passes
.param window_early=1n
.param window_late=-0.6n
.csparam window_early={window_early}
.csparam window_late={window_late}

* solver
.option reltol=1e-4
.tran 5p 7.5n 0 20p

.control
save v(clk) v(d) v(q)

* The edge under test is the clock source's rise at 0.5 ns + period. The one at 0.5 ns
* registers the data at rest first. A run passes when q ends at the new level after the
* falling edge that follows it, so that the master's opening can't have disturbed the slave,
* with its last 50% crossing after the clock edge within 10% of the clock to q of a long
* setup (the data moving at the falling edge before, as in every bench).
let half = supply / 2
let tenth = supply / 10
let edge = 0.5e-9 + period
let rest = edge - period / 2
let t_end = edge + period / 2 + 1e-9
let resolution = 5e-12
let halvings = 9
let slack = 1.1

* results, for rising (r) and falling (f) data
let ref_r = 0
let ref_f = 0
let setup_r = 0
let setup_f = 0
let hold_r = 0
let hold_f = 0
let found_setup = 0
let found_hold = 0
let found_ref = 0

* tasks: 0 and 1 the long-setup references, 2 and 3 setup searches, 4 and 5 hold searches,
* each first for rising and then for falling data
let task = 0
while task < 6
  let rising = 1 - (task - 2 * floor(task / 2))
  let kind = floor(task / 2)
  let low = supply * (1 - rising)
  let high = supply * rising
  let ref = ref_r
  if rising = 0
    let ref = ref_f
  end

  * bisection state over x
  let x_pass = window_early
  let x_fail = window_late
  let seen_pass = 0
  let seen_fail = 0
  let pass_offset = 0
  let count = 0
  let done = 0
  let bracketed = 1
  let closed = 0
  while done = 0
    * pick the data edge
    let x = (x_pass + x_fail) / 2
    if count ge halvings
      if seen_pass = 0
        let x = window_early
      end
      if seen_fail = 0
        let x = window_late
      end
    end
    let td = rest - 50e-12
    let pw = 1e-7
    if kind = 1
      let td = edge - x - 50e-12
    end
    if kind = 2
      let pw = edge + x - td - 100e-12
    end
    alter @vd_s[pulse] = [ $&low $&high $&td 1e-10 1e-10 $&pw 2e-7 ]
    tran 5p $&t_end 0 20p

    * measure, with a crossing of q looked for only where q passes 50% after the clock edge
    meas tran t_clk when v(clk)=$&half rise=2
    meas tran t_first when v(d)=$&half cross=1
    meas tran q_min min v(q) from=$&t_clk to=$&t_end
    meas tran q_max max v(q) from=$&t_clk to=$&t_end
    meas tran q_end find v(q) at=$&t_end
    let t_q = 0
    if q_min lt half and q_max gt half
      meas tran t_q when v(q)=$&half cross=last td=$&t_clk
    end
    let t_back = 0
    if kind = 2
      meas tran t_back when v(d)=$&half cross=2
    end
    set clk_text = "$&t_clk"
    set first_text = "$&t_first"
    set back_text = "$&t_back"
    set q_text = "$&t_q"
    set end_text = "$&q_end"
    setplot const
    let delay = $q_text - $clk_text
    let offset = $clk_text - $first_text
    if kind = 2
      let offset = $back_text - $clk_text
    end
    let captured = ($q_text gt $clk_text) * (abs($end_text - high) lt tenth)
    let count = count + 1

    if kind = 0
      * a long setup: the reference for this direction
      if captured
        if rising
          let ref_r = delay
        else
          let ref_f = delay
        end
        let found_ref = found_ref + 1
        echo "register: data rising $&rising, long setup: clock to q $&delay s"
      else
        echo "register: data rising $&rising, long setup: q does not take the data"
      end
      let done = 1
    else
      let pass = captured * (delay le slack * ref) * (ref gt 0)
      echo "register: task $&task try $&count: data edge $&x s at the sources, $&offset s at the pins, clock to q $&delay s, pass $&pass"
      if pass
        if x = window_late
          echo "register: no bracket, the data is taken at the latest edge of the window (task $&task)"
          let bracketed = 0
        end
        let x_pass = x
        let pass_offset = offset
        let seen_pass = 1
      else
        if x = window_early
          echo "register: no bracket, the data is not taken at the earliest edge of the window (task $&task)"
          let bracketed = 0
        end
        let x_fail = x
        let seen_fail = 1
      end
      if seen_pass * seen_fail * bracketed
        if x_pass - x_fail le resolution
          let closed = 1
        end
      end
      if closed + (1 - bracketed) + (count ge halvings + 2)
        let done = 1
      end
      if closed
        if kind = 1
          if rising
            let setup_r = pass_offset
          else
            let setup_f = pass_offset
          end
          let found_setup = found_setup + 1
        else
          if rising
            let hold_r = pass_offset
          else
            let hold_f = pass_offset
          end
          let found_hold = found_hold + 1
        end
      end
    end
  end
  let task = task + 1
end

* figures, the worse direction of each, in ns
if found_ref = 2
  let clk_q_ns = ref_r * 1e9
  if ref_f gt ref_r
    let clk_q_ns = ref_f * 1e9
  end
  print clk_q_ns
else
  echo "register: no figure for clk_q_ns"
end
if found_setup = 2
  let setup_ns = setup_r * 1e9
  if setup_f gt setup_r
    let setup_ns = setup_f * 1e9
  end
  print setup_ns
else
  echo "register: no figure for setup_ns"
end
if found_hold = 2
  let hold_ns = hold_r * 1e9
  if hold_f gt hold_r
    let hold_ns = hold_f * 1e9
  end
  print hold_ns
else
  echo "register: no figure for hold_ns"
end
.endc
