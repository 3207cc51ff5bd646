* Dynamic flip-flop bench: divide-by-two at 500 MHz, clock-to-QB delays
*
* The cell's QB feeds its D through a buffer of two kit inverters, so QB
* toggles on every rising edge of CLK. A buffer and not one inverter closes
* the loop because the cell inverts. QB carries the buffer's first inverter
* and two more like it, about 5 fF of gates.
*
* CLK is a 500 MHz square wave with 50 ps edges, rising at 0, 2, ..., 38 ns.
* The deck samples QB 20 ps before each rising edge, where a dynamic level
* has held longest. It prints
*
* toggles              1 when QB changed state on each of the last 16
*                      edges and every sample lies within 10 % of a rail
* clock_to_q_rise_ps   worst delay over the last 10 edges, from CLK's 50 %
*                      rising crossing to QB's 50 % crossing, QB rising
* clock_to_q_fall_ps   the same, QB falling
*
* The delays are printed only when toggles is 1.

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 50p 50p 0.95n 2n)

Xdut d clk qb vdd 0 dynamic_flip_flop

* feedback buffer, its first inverter loads QB
Xfeedback_n qd qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfeedback_p qd qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xdrive_n d qd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdrive_p d qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* two load inverters on QB
Xload1_n load1 qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xload1_p load1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xload2_n load2 qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xload2_p load2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

.ic v(qb)=0

.control
tran 1p 40n 0 5p

* Send the inner measures to /dev/null, so that only the three figures
* print as name = number.
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply

* sample QB before edges 4 to 20
let toggles = 1
let previous = -1
let edge = 4
while edge < 21
  let sample_time = edge * 2e-9 - 20e-12
  meas tran level find v(qb) at=$&sample_time > /dev/null
  let state = -1
  if level > high
    let state = 1
  end
  if level < low
    let state = 0
  end
  if state = -1
    let toggles = 0
  end
  if state = previous
    let toggles = 0
  end
  let previous = state
  let edge = edge + 1
end
echo "toggles = $&toggles"

* delays of the last 10 edges
if toggles = 1
  let worst_rise = 0
  let worst_fall = 0
  let edge = 10
  while edge < 20
    let edge_start = edge * 2e-9
    meas tran before find v(qb) at=$&edge_start > /dev/null
    meas tran clock_time when v(clk)=$&half rise=1 td=$&edge_start > /dev/null
    meas tran output_time when v(qb)=$&half cross=1 td=$&edge_start > /dev/null
    let delay = (output_time - clock_time) * 1e12
    if before < half
      if delay > worst_rise
        let worst_rise = delay
      end
    else
      if delay > worst_fall
        let worst_fall = delay
      end
    end
    let edge = edge + 1
  end
  echo "clock_to_q_rise_ps = $&worst_rise"
  echo "clock_to_q_fall_ps = $&worst_fall"
end
.endc
.end
