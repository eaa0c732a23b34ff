Logic
=====

The logic of rivulet-quad is the SystemVerilog module ``rivulet_logic`` in ``rtl/``. It runs the start-up sequence of the macro, searches for the band that holds one reference period, applies a pump trim per band, watches lock and offers a register block to the host. Everything runs in one clock domain, clk_q, which a two-bit register divider makes from clk_ref at a quarter of the reference (37.5 MHz at 150 MHz, 31.25 MHz at 125 MHz).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - input
     - reference clock, divided by four into clk_q
   * - rst_n
     - input
     - asynchronous reset from the host, active low
   * - vc_lo, vc_hi
     - input
     - window comparator flags from the macro
   * - s11, s15, s17
     - input
     - lock sampler outputs from the macro
   * - ref_ok
     - input
     - reference monitor from the macro, low resets the logic
   * - ref_fast
     - input
     - rate check of the reference monitor, high when the reference period is below the macro's rate limit
   * - band[2:0]
     - output
     - load bank code, 0 is the fastest band
   * - trim[3:0]
     - output
     - pump current code
   * - hold
     - output
     - 1 holds the line at minimum delay and presets the PFD
   * - wide
     - output
     - 1 moves the comparator thresholds to the tracking range
   * - en
     - output
     - enable of the macro
   * - clk_q
     - output
     - logic clock, the clock of the register bus
   * - locked, cal_fail
     - output
     - lock and calibration failure, for the host
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - input
     - register bus, sampled on the rising edge of clk_q
   * - reg_rdata[7:0]
     - output
     - read data of the register at reg_addr, combinational

Clocking and reset
------------------

rst_n and ref_ok are combined into one asynchronous reset. Its release passes two flip-flops on clk_ref before it frees the divider, and two more on clk_q before it frees the rest of the logic, so every flip-flop leaves reset on an edge of its own clock. While the reset is asserted clk_q stays low, hold is 1 and every register returns to its reset value, the trim table included. hold resets to 1 because the macro forces hold only while ref_ok is low, and a reference that comes back must find hold already asserted.

hold and wide come straight from bits of the state register, and band and trim from their own flip-flops, so no input of the macro glitches while the state changes. band and trim follow the state one logic cycle later, which falls inside the hold that every band step starts.

vc_lo, vc_hi, s11, s15, s17 and ref_fast are asynchronous to clk_q and each passes a two-flip-flop synchroniser before any decision uses it. Every decision therefore sees the macro two to three logic cycles late, and the counts below include that delay.

Start-up and band search
------------------------

After reset the sequencer asserts hold for the hold count and then releases it on a clk_q edge with band 0, the fastest band, and trim 15, the highest pump current. vctrl slews down from vdd into the search window. The settling count starts when hold falls.

A synchronised vc_lo at any time before lock means that the band is too fast even at its slowest delay. The band is then stepped up at once through another hold, and the settling count starts again. vc_lo in band 7 ends the search with a calibration failure, the reference being too slow for every band.

At the end of the settling count vctrl inside the window starts the lock count, with the band's entry of the trim table on the pump. vc_hi at that point starts a second settling count. vctrl that enters the window during it starts the lock count, and vc_hi that persists to its end is a calibration failure with the reference too fast.

During the lock count every logic cycle must see vctrl inside the window and the sampler pattern s11 = 1, s15 = 1, s17 = 0. A cycle that does not restarts the count. When the count completes, locked and wide are set and the comparator thresholds move out to the tracking range. A line that settles at two or three periods reads s11 = 0 with s15 = 1 and s17 = 0. That pattern held for the lock count ends the search as a calibration failure with the reference too fast. vc_hi during the lock count returns the sequencer to the second settling count.

A reference faster than the macro's rate limit is refused whatever the band. The reference monitor raises ref_fast when the time from one rising reference edge to the next is shorter than an rppd and cap_cmim ramp needs to reach 2/3 of vdd, and that limit lies between 4.0 ns (250 MHz) and 6.67 ns (150 MHz) at every corner. A synchronised ref_fast held for four consecutive logic cycles in hold, in the search or in lock ends in a calibration failure with the reference too fast, and the rate failure bit of the status register is set beside it. This catches a doubled reference (a bypassed divider) that band 0 could otherwise hold at one period. No sampler pattern can tell such a lock from a proper one, because the logic is clocked by the reference itself.

After a calibration failure hold stays at 1 and cal_fail stays set until the host writes restart or the logic is reset. The status register gives the direction of the failure.

The cold-start budget of the architecture follows from the reset values of the counts.

.. list-table::
   :header-rows: 1

   * - Step
     - Logic cycles
   * - Hold
     - 2
   * - vctrl slew from vdd to vl at trim 15, within the settling count
     - 8
   * - Synchroniser delay of vc_lo, within the settling count
     - 2
   * - Settling count
     - 12
   * - Lock count
     - 8
   * - Each band left through vc_lo
     - 12
   * - Final band, hold, settling and lock count
     - 22

Seven bands left through vc_lo and the final band take 106 logic cycles, 3.4 µs at 125 MHz and 2.8 µs at 150 MHz, plus two logic cycles for the release of reset.

Lock and loss of lock
---------------------

In lock the pump runs at the band's table trim and the comparator flags refer to vmin and vmax. A flag in wide mode, or a sampler pattern other than the lock pattern, held for the loss-of-lock count drops lock. The logic then increments the loss event counter, sets the sticky loss bit, clears wide and restarts the search from band 0 through a hold. A flag or pattern that recovers within the count only restarts the count. The rate check stays active in lock, so a reference that becomes too fast ends in a calibration failure.

A stopped reference is handled by the macro. ref_ok falls, the logic is reset at once, locked falls and hold rises. When the reference returns the search starts again from band 0.

Manual setting
--------------

With the manual bit set, band and trim come from the manual register. The sequencer still holds, settles and runs the lock count and the loss-of-lock detection, but it never steps the band and never declares a calibration failure, from the rate check or otherwise. A write with restart applies a new manual setting through a hold. Clearing enable lowers en and holds the line until enable is set again.

Registers
---------

Writes take effect on the rising edge of clk_q that samples reg_we. Reserved addresses and bits read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset
   * - 0x0
     - control
     - 0
     - enable
     - read, write
     - 1
   * -
     -
     - 1
     - restart, restarts the search from band 0
     - write 1
     - 0
   * -
     -
     - 2
     - manual
     - read, write
     - 0
   * - 0x1
     - manual
     - 2:0
     - band
     - read, write
     - 0
   * -
     -
     - 7:4
     - trim
     - read, write
     - 8
   * - 0x2
     - status
     - 2:0
     - sequencer state
     - read
     - 1
   * -
     -
     - 3
     - locked
     - read
     - 0
   * -
     -
     - 4
     - lock lost since last cleared
     - read, write 1 to clear
     - 0
   * -
     -
     - 5
     - calibration failure
     - read
     - 0
   * -
     -
     - 6
     - failure direction, 1 too slow, 0 too fast
     - read
     - 0
   * -
     -
     - 7
     - the failure came from the rate check (ref_fast)
     - read
     - 0
   * - 0x3
     - setting
     - 2:0
     - band on the macro
     - read
     - 0
   * -
     -
     - 7:4
     - trim on the macro
     - read
     - 15
   * - 0x4
     - hold count
     - 7:0
     - logic cycles of each hold
     - read, write
     - 2
   * - 0x5
     - settling count
     - 7:0
     - logic cycles of each settling count
     - read, write
     - 12
   * - 0x6
     - lock count
     - 7:0
     - logic cycles of the lock count
     - read, write
     - 8
   * - 0x7
     - loss count
     - 7:0
     - logic cycles of the loss-of-lock count
     - read, write
     - 4
   * - 0x8
     - loss events
     - 7:0
     - losses of lock, saturating at 255
     - read, any write clears
     - 0
   * - 0xC to 0xF
     - trim table
     - 3:0, 7:4
     - trim of the even and the odd band of each pair, bands 0 and 1 at 0xC
     - read, write
     - see below

The trim table resets to the model's table for the typical corner (``reset_trim_table`` in ``rivulet/model.py``). For each band it holds the code whose loop bandwidth at the band's own lock points, at whichever of 150 and 125 MHz the band holds, lies nearest the middle of the 2 to 5 MHz window, and a band that holds neither rate takes the code that puts the loop gain nearest 0.123 per cycle in the middle of the search window. For bands 0 to 7 it is 8, 6, 7, 6, 7, 6, 5 and 6, from the parameter files made by ``make parameters``. The logic bench compares the reset values with the model's table and fails when the parameter file changes without them.

A count of 0 acts as 1. The hold count must be at least 2, so that a new band reaches the macro before hold falls, and it must cover the time that vctrl and the comparator need to clear vc_lo after hold rises, or a stale vc_lo steps the band twice.

.. list-table::
   :header-rows: 1

   * - State code
     - State
   * - 0
     - off, enable cleared
   * - 1
     - hold
   * - 2
     - settling count
   * - 3
     - second settling count, vc_hi seen
   * - 4
     - lock count
   * - 5
     - locked
   * - 6
     - calibration failure

Verification
------------

The logic bench (``tests/logic/``) runs the RTL in Icarus under cocotb around the loop model, one model cycle per reference cycle at the falling edge of clk_ref, on the parameter files of the three corners. The model reads band, trim, hold and wide, and its comparator and sampler outputs drive vc_lo, vc_hi, s11, s15 and s17. It raises ref_fast when its reference period is below the rate limit that the model bench measures at the same corner (``rate_limit_s``). The bench drives ref_ok and drops it 100 ns after the reference stops. Where a case needs a lock point at a chosen vctrl, the bench scales the model's line delay (``delay_scale``) to put it there. ``rivulet/cosim.py`` offers the same co-simulation to the model bench as a single cold start.

.. list-table::
   :header-rows: 1

   * - Cases
     - Conditions
     - Pass when
   * - cold_start
     - 150 and 125 MHz on each corner
     - locked within 6 µs with the table trim, lock held for 400 cycles
   * - unreachable_slow, unreachable_fast
     - each corner, reference at 0.9 of the rate that band 7 holds at vl, or between the rates of band 0 at vdd and at vh
     - calibration failure with the right direction, wide never set
   * - unreachable_scaled
     - each corner, 150 MHz with the line slowed until the reference lies between the rates of band 0 at vdd and at vh
     - calibration failure through vc_hi, reference too fast, rate failure bit clear
   * - doubled
     - 250 and 300 MHz on each corner
     - calibration failure, reference too fast, rate failure bit set, lock never declared
   * - doubled_in_lock
     - tt, locked at 150 MHz, then the reference doubled to 300 MHz
     - calibration failure from the rate check, wide and locked cleared, relock at 150 MHz after a restart
   * - droop_after_lock
     - tt, lock point of band 0 placed 5 mV above vl, line then scaled until its lock point is 20 mV inside vmin and then vmax
     - locked throughout, no loss event
   * - droop_after_drift
     - as droop_after_lock, but lock is reached in mid window and the lock point then drifts to 5 mV above vl
     - locked throughout, no loss event
   * - lock_near_upper_slow
     - slow, lock point of band 0 2 mV below vh
     - locked in band 0 within 6 µs
   * - lock_near_lower_125
     - tt at 125 MHz, lock point of band 6 1 mV below vl
     - locked in band 6 or 7 within 6 µs
   * - loss_and_relock
     - tt, lock point moved 50 mV below vmin in lock
     - one loss event, sticky bit set and cleared by a write, relock in a higher band
   * - stopped_reference
     - tt, reference stopped for 1 µs after lock, back at 150 or 125 MHz
     - locked and hold reset within 200 ns, relock within 6 µs
   * - reset_mid_search
     - tt at 125 MHz, rst_n pulsed in band 2
     - band 0 and hold at once, then lock within 6 µs
   * - register_reset_values, manual_setting
     - tt
     - reset values, the trim table against the model, write and read back, manual lock, power down

The bench prints the number of failed and passed cases, and ``unreachable_flagged`` is 1 when every unreachable case passes. The reset test runs the logic through reset with the clock running and ref_fast high, then releases it with ref_fast in bursts, reads every register, and counts output bits that are X or Z at any sample.
