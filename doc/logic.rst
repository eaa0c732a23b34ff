Logic
=====

The logic of rivulet-quad is the SystemVerilog module ``rivulet_logic`` in ``rtl/``. It runs the start-up sequence of the macro, searches for the band that holds one reference period, applies a pump trim per band, calibrates the falling-made edges, watches lock and the lock point, and offers a register block to the host. Everything runs in one clock domain, clk_q, which a two-bit register divider makes from clk_ref at a quarter of the reference (37.5 MHz at 150 MHz, 31.25 MHz at 125 MHz).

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
     - asynchronous reset from the host, active low, the only reset of the register block
   * - vc_lo, vc_hi
     - input
     - window comparator flags from the macro
   * - s11, s15, s17
     - input
     - lock sampler outputs from the macro
   * - ref_ok
     - input
     - reference monitor from the macro, low resets the sequencer and the macro controls
   * - ref_fast
     - input
     - rate check of the reference monitor, high when the reference period is below the macro's rate limit
   * - d_line, d_front
     - input
     - edge sampler decisions, 1 when tap 8's falling edge beats tap 16's rising edge, or tap 0's falling edge beats tap 8's rising edge
   * - band[2:0]
     - output
     - load bank code, 0 is the fastest band
   * - trim[3:0]
     - output
     - pump current code
   * - balance[5:0]
     - output
     - P/N balance code of line_bias, 32 nominal, a higher code makes every cell's fall-minus-rise larger
   * - duty[6:0]
     - output
     - duty corrector code, 64 nominal, a higher code delays the falling edge against the rising edge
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

The logic has two asynchronous resets. rst_n or a low ref_ok resets the divider, the synchronisers and the sequencer, which drives every macro control. Its release passes two flip-flops on clk_ref before it frees the divider, and two more on clk_q before it frees the sequencer, so every flip-flop leaves reset on an edge of its own clock. While it is asserted clk_q stays low and hold is 1. hold resets to 1 because the macro forces hold only while ref_ok is low, and a reference that comes back must find hold already asserted.

rst_n alone resets the register block, which returns every register to its reset value, the trim table included. Its release passes two flip-flops on clk_ref and falls while the divider is still held, so clk_q has no edge near it. rst_n must be asserted at power-up, because ref_ok does not reset the registers.

hold and wide come straight from bits of the state register, and band and trim from their own flip-flops, so no input of the macro glitches while the state changes. band and trim follow the state one logic cycle later, which falls inside the hold that every band step starts.

vc_lo, vc_hi, s11, s15, s17, ref_fast, d_line and d_front are asynchronous to clk_q and each passes a two-flip-flop synchroniser before any decision uses it. Every decision therefore sees the macro two to three logic cycles late, and the counts below include that delay.

A logic cycle lasts four reference cycles, so a break in the sampler pattern can fall between two samples on clk_q. The sampler outputs therefore also pass a two-flip-flop synchroniser on clk_ref, and every reference cycle whose pattern differs from the lock pattern is stretched over six reference cycles before it crosses to clk_q. In lock the sequencer takes a break from either path as a break in the lock pattern, while the lock count and the loss-of-lock count follow the pattern on clk_q alone.

Start-up and band search
------------------------

After reset the sequencer asserts hold for the hold count and then releases it on a clk_q edge with band 0, the fastest band, and trim 15, the highest pump current. vctrl slews down from vdd into the search window. The settling count starts when hold falls.

A synchronised vc_lo at any time before lock means that the band is too fast even at its slowest delay. The band is then stepped up at once through another hold, and the settling count starts again. vc_lo in band 7 ends the search with a calibration failure, the reference being too slow for every band.

At the end of the settling count vctrl inside the window starts the lock count, with the band's entry of the trim table on the pump. vc_hi at that point starts a second settling count. vctrl that enters the window during it starts the lock count, and vc_hi that persists to its end is a calibration failure with the reference too fast.

During the lock count every logic cycle must see vctrl inside the window and the sampler pattern s11 = 1, s15 = 1, s17 = 0. A cycle that does not restarts the count. When the count completes the edge calibration runs, and when it ends locked and wide are set and the comparator thresholds move out to the tracking range. A line that settles at two or three periods reads s11 = 0 with s15 = 1 and s17 = 0. That pattern held for the lock count ends the search as a calibration failure with the reference too fast. vc_hi during the lock count returns the sequencer to the second settling count.

A reference faster than the macro's rate limit is refused whatever the band. The reference monitor raises ref_fast when the time from one rising reference edge to the next is shorter than an rppd and cap_cmim ramp needs to reach a threshold near 2/3 of vdd, and that limit lies between 4.0 ns (250 MHz) and 6.67 ns (150 MHz) at every corner. A synchronised ref_fast held for four consecutive logic cycles in hold, in the search or in lock ends in a calibration failure with the reference too fast, and the rate failure bit of the status register is set beside it. This catches a doubled reference (a bypassed divider) that band 0 could otherwise hold at one period. No sampler pattern can tell such a lock from a proper one, because the logic is clocked by the reference itself.

After a calibration failure hold stays at 1 and cal_fail stays set until the host writes restart or the logic is reset. The status register gives the direction of the failure.

Edge calibration
----------------

The loop aligns rising tap edges only, while half the edges of I and Q are made by falling tap edges. The reference's duty error, the line's fall-minus-rise and the combiner's input skew displace them. Two arbiters in the macro's edge sampler give the signs. d_front is 1 when tap 0's falling edge reaches its arbiter before tap 8's rising edge, and d_line is 1 when tap 8's falling edge beats tap 16's rising edge. A 1 means that the falling-made edges are early and the matching code must go up. duty follows d_front and balance follows d_line.

The two codes are coupled. With D the duty part of tap 0's falling-edge error, C the fall-minus-rise of one cell and a_f, a_l the offsets of the sampler copies and arbiters, the front arbiter sees D + 2C + a_f and the line arbiter D + 10C + a_l, so a balance step moves the front through the front cell and cell 0. The duty step follows the locked cell delay, about 0.8 ps at 150 MHz and 0.96 ps at 125 MHz, while two balance steps move the front by 0.52 to 1.84 ps over the corners. Run at once and alone, the two searches land several codes off, and the dither takes that many double windows to walk them back.

The calibration starts when the lock count completes, with balance at 32 and duty at 64. A coarse pass runs both codes by successive approximation in the same seven windows, most significant bit first, the duty over its 7 bits in all of them and the balance over its 6 bits in the last six, after the duty's first decision. A trial bit stays set when its decision is 1. Every balance trial moves the duty along by the feed-forward ratio, the duty steps that keep the front at its null for one balance step, so that the front arbiter stays near its null while the balance searches. A narrowed pass of six windows follows with the same feed-forward from the balance that the coarse pass found, the duty over 64 codes in all of them and the balance over 8 codes in the last three, each window placed around the coarse result and kept inside the range. The duty then takes the fed-forward code as its own.

A decision is the majority of three samples of the synchronised arbiter output. The codes act and the arbiters decide within two reference cycles of a change, so the first sample waits only for the two flip-flops of the synchroniser, and a window after a change lasts five logic cycles.

A dither follows. A code steps by one only when two successive majority windows agree, up on two 1s and down on two 0s, so that a supply droop during one window cannot pull it a step off (design review, DR29). A window after a step lasts five cycles, any other window three. A code has found its null when two windows disagree, when it steps back against its previous step, or when two agreeing windows point past an end of its range. The calibration ends at the first window at which both codes have found their nulls.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Logic cycles
     - At 125 MHz
   * - architecture, both codes at once over 6 bits, six cycles a window
     - 36
     - 1.15 µs
   * - coarse pass, 7 windows
     - 35
     - 1.12 µs
   * - narrowed pass, 6 windows, with a cycle to place it and one to hand the duty over
     - 32
     - 1.02 µs
   * - whole calibration, dither included, logic bench
     - 90 to 98
     - 2.88 to 3.14 µs

The architecture's 36 cycles for 6 bits at once are not enough under this coupling. One balance step moves the front by 0.54 duty steps at slow and 125 MHz and by 2.3 at fast and 150 MHz, so a search of both codes at once from 32 ends up to several codes from the nulls, and the dither, at eight cycles a step, walks the rest. The feed-forward ratio is the typical corner's, so at fast the narrowed pass still finds the front a few steps off, and the duty covers 64 codes there for that reason. The whole calibration figures come from the logic bench's calibration and cold-start cases at every corner, both rates and both duty limits, whose cold starts end within 6 µs as given under Verification.


A balance code at 0 or 63 or a duty code at 0 or 127 when the calibration ends is a calibration failure. hold rises, cal_fail is set and locked is never asserted, and bit 3 or 4 of the events register marks the code, whose value gives the end it reached. A break of the lock count during the calibration, vc_hi, vc_lo, a loss of lock, a restart and a new search all end the calibration, and it starts again from balance 32 and duty 64 after the next lock count.

In lock the dither keeps tracking with one window every 64 logic cycles, and a step still needs two agreeing windows. The fall-minus-rise follows the P to N current ratio, which moves with temperature and supply, and the equal-share balance trim leaves the lock point in place (design review, DR27), so a step in lock costs no lock. A step moves the falling-made edges by one step of its code. In lock a code stops at the ends of its range without a failure, so that the clocks keep running.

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
   * - Edge calibration, six bits of both codes at once
     - 36
   * - Dither, at least two windows
     - 9

Seven bands left through vc_lo, the final band and the calibration take 151 logic cycles, 4.8 µs at 125 MHz and 4.0 µs at 150 MHz, plus two logic cycles for the release of reset. Each step that the dither takes adds nine logic cycles.

Lock and loss of lock
---------------------

In lock the pump runs at the band's table trim and the comparator flags refer to vmin and vmax. A flag in wide mode, or a sampler pattern other than the lock pattern, held for the loss-of-lock count drops lock. The logic then increments the loss event counter, sets the sticky loss bit, clears wide and restarts the search from band 0 through a hold. A flag or pattern that recovers within the count only restarts the count. The samples on clk_q are a logic cycle apart, so n successive samples may cover a break of only a little over n - 1 logic cycles. A loss therefore needs one sample more than the count, and a break shorter than the count never drops lock. The rate check stays active in lock, so a reference that becomes too fast ends in a calibration failure.

In wide mode the comparator tells nothing about the search window, so the sequencer returns the thresholds to vl and vh for a short window check. During a check wide is 0, locked stays 1 and the pump keeps the table trim. The verdict waits for synchronised flags that the comparator gave after a whole logic cycle at the window thresholds, so a check lasts four logic cycles. The tracking flags go unwatched for five logic cycles around each check, and the loss-of-lock count then follows the sampler pattern alone. A check runs every 64 logic cycles in lock, and after every break in the lock pattern once the pattern has held again for the settling count. A break during a check ends it without a verdict.

A check that finds vctrl outside the window with no break since the last verdict sets the sticky drift bit and keeps lock. A supply droop inside the specification moves tap 16 by less than one cell and never breaks the pattern, so a lock point that drifts out of the window, or settles just below vl after a 2% droop, keeps the clocks running.

A switch between 150 and 125 MHz in lock breaks the lock pattern for a few reference cycles, fewer than the loss-of-lock count and sometimes fewer than a logic cycle, and the loop then settles in its old band at a new lock point. Where that point lies outside the search window the band's trim no longer sets the bandwidth. A check after a break that finds vctrl outside the window therefore starts a new search from band 0 through a hold and sets the sticky new-search bit. locked falls until the new lock, and the loss event counter does not count the search. A break whose lock point stays inside the window keeps lock, because the trim table serves each band at every rate that it holds inside the window.

A check that ends with vctrl inside the comparator's hysteresis just above vmin or just below vmax returns to wide mode with that flag still set, because the comparator keeps its state until vctrl passes the release threshold. Near the ends of the tracking range a check can therefore become a loss of lock, and the usable range is narrower by the hysteresis at each end.

Reference gap
-------------

A stopped reference is handled by the macro. ref_ok falls about 100 ns after the last reference edge, the sequencer is reset at once, locked falls and hold rises. The register block keeps the host's settings, the loss record and the other sticky bits. When the reference returns the sequencer leaves reset and searches from band 0 with those settings, and the register block sets the sticky gap bit on the first edge of clk_q.

The register bus runs on clk_q, which stops with the reference. A write during a gap is therefore lost, while a read still returns the held contents, because read data is combinational. The gap bit reads 1 only once the reference is back. The first release of the sequencer after rst_n is not a gap, because ref_ok rises after rst_n at power-up.

Manual setting
--------------

With the manual bit set, band and trim come from the manual register, and an edge calibration failure does not stop lock. The sequencer still holds, settles and runs the lock count, the loss-of-lock detection and the window checks, but it never steps the band and never declares a calibration failure, from the rate check or otherwise. A check that finds vctrl outside the window sets the drift bit and never starts a new search. A write with restart applies a new manual setting through a hold. Clearing enable lowers en and holds the line until enable is set again.

Each edge code has its own override. A write to the balance or duty register with bit 7 set puts the written code on the macro from the next logic cycle, and the calibration leaves that code alone and counts it as settled. A write with bit 7 clear hands the code back to the calibration, which sets it at the next calibration.

Registers
---------

Writes take effect on the rising edge of clk_q that samples reg_we. Reserved addresses and bits read 0. Every register keeps its contents through a reference gap.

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
   * -
     -
     - 7:3
     - feed-forward ratio, duty steps for one balance step in sixteenths
     - read, write
     - 24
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
     - band search failure direction, 1 too slow, 0 too fast, 0 after an edge calibration failure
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
   * - 0x9
     - events
     - 0
     - drift, vctrl outside the search window at a check with no break in the lock pattern
     - read, write 1 to clear
     - 0
   * -
     -
     - 1
     - new search, after a break in the lock pattern with vctrl outside the search window
     - read, write 1 to clear
     - 0
   * -
     -
     - 2
     - gap, ref_ok fell after the sequencer had run
     - read, write 1 to clear
     - 0
   * -
     -
     - 3
     - edge calibration failure, the calibration ended with balance at an end of its range
     - read
     - 0
   * -
     -
     - 4
     - edge calibration failure, the calibration ended with duty at an end of its range
     - read
     - 0
   * - 0xA
     - balance
     - 5:0
     - balance on the macro when read, the override code when written
     - read, write
     - 39
   * -
     -
     - 7
     - balance override
     - read, write
     - 0
   * - 0xB
     - duty
     - 6:0
     - duty on the macro when read, the override code when written
     - read, write
     - 67
   * -
     -
     - 7
     - duty override
     - read, write
     - 0
   * - 0xC to 0xF
     - trim table
     - 3:0, 7:4
     - trim of the even and the odd band of each pair, bands 0 and 1 at 0xC
     - read, write
     - see below

The trim table resets to the model's table for the typical corner (``reset_trim_table`` in ``rivulet/model.py``). For each band it holds the code whose loop bandwidth at the band's own lock points, at whichever of 150 and 125 MHz the band holds, lies nearest the middle of the 2 to 5 MHz window, and a band that holds neither rate takes the code that puts the loop gain nearest 0.123 per cycle in the middle of the search window. For bands 0 to 7 it is 8, 8, 7, 7, 7, 7, 6 and 7, from the parameter files made by ``make parameters``. The logic bench compares the reset values with the model's table and fails when the parameter file changes without them.

The balance and duty codes and their override codes reset to the typical corner's nulls in the model at 150 MHz with a reference of 50% duty (``reset_edge_codes`` in ``rivulet/model.py``), and the logic bench compares them with the model. The calibration itself always starts from 32 and 64. The feed-forward ratio resets to the typical corner's two balance steps over one duty step at 150 MHz, in sixteenths (``reset_feed_forward_ratio``, 24). Every write to the control register sets the ratio as well, so the host writes control by reading it first.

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
     - lock count or edge calibration
   * - 5
     - locked
   * - 6
     - calibration failure
   * - 7
     - locked, window check

Verification
------------

The model gives each arbiter's error from the edge section of the parameter file. The front error is the reference's duty error plus the combiner's rising-minus-falling skew, less tap 0's fall-minus-rise and the shifts of the duty code and of the balance code over the front cell and cell 0. The duty step is a share of the reference period, because the duty corrector is starved from the line's vcn and vcp. Every edge figure in the parameter files is an estimate until the benches of the edge sampler, the duty corrector and the balance trim measure it. The line error is the front error less the fall-minus-rise of the eight cells from tap 8 to tap 16. An arbiter reads 1 when its error exceeds its offset. The logic bench (``tests/logic/``) runs the RTL in Icarus under cocotb around the loop model, one model cycle per reference cycle at the falling edge of clk_ref, on the parameter files of the three corners. The model reads band, trim, hold and wide, and its comparator and sampler outputs drive vc_lo, vc_hi, s11, s15 and s17. It raises ref_fast when its reference period is below the rate limit that the model bench measures at the same corner (``rate_limit_s``). The bench drives ref_ok and drops it 100 ns after the reference stops, and it can change the model's reference rate in lock with the loop's state kept (``Bench.change_rate``). Where a case needs a lock point at a chosen vctrl, the bench scales the model's line delay (``delay_scale``) to put it there. ``rivulet/cosim.py`` offers the same co-simulation to the model bench as a single cold start.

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
     - locked throughout, no loss event, no new search, drift bit set
   * - droop_after_drift
     - as droop_after_lock, but lock is reached in mid window and the lock point then drifts to 5 mV above vl
     - no event before the droop, then as droop_after_lock
   * - rate_change
     - each corner, locked in the band of a cold start at 150 or 125 MHz, then the reference switched to the other rate
     - locked within 6 µs of the change with vctrl inside the window, a bandwidth of 2 to 5 MHz at the final band, trim and vctrl, no loss event, and a new search exactly where the old band's lock point at the new rate lies outside the window
   * - rate_change_outside
     - each corner, as rate_change, but the line drifts in lock until the old band's lock point at the new rate lies midway between the window and the tracking range, from band 1 at least when the rate rises. Where that would take the lock point at the old rate below the rising trip point of vl, the drift stops with it there.
     - no event before the switch, then a new search and the rest as rate_change
   * - lock_near_upper_slow
     - slow, lock point of band 0 so near vh that the model's vctrl, coming down from vdd at trim 15, enters the window halfway through the second settling count
     - vc_hi still set at the end of the first settling count, locked in band 0 within 6 µs
   * - lock_near_lower_125
     - tt at 125 MHz, lock point of band 6 1 mV below vl
     - locked in band 6 or 7 within 6 µs
   * - loss_and_relock
     - tt at 125 MHz, lock point moved in lock to midway between vmax and vdd, where a faster band holds the line
     - one loss event, sticky bit set and cleared by a write, relock in a faster band
   * - stopped_reference
     - tt, reference stopped for 1 µs after lock, back at 150 or 125 MHz
     - locked and hold reset within 200 ns, relock within 6 µs
   * - reference_gap
     - tt at 125 MHz, a loss of lock as in loss_and_relock, registers written, reference stopped for 1 µs
     - the written registers and the loss record read back during and after the gap, gap bit set and cleared by a write, relock
   * - reset_mid_search
     - tt at 125 MHz, rst_n pulsed in band 2
     - band 0 and hold at once, then lock within 6 µs
   * - register_reset_values, manual_setting
     - tt
     - reset values, the trim table and the edge codes against the model, write and read back, manual lock, power down
   * - calibration
     - each corner at 150 and 125 MHz, reference at 49.75% and 50.25% duty
     - locked within 6 µs, each arbiter's residual error within one step of each code as that arbiter sees it, at lock and 400 cycles later
   * - edge_unreachable
     - tt, the line's fall-minus-rise pushed one balance step past the balance's reach, or the combiner skew one front step (a duty step and two balance steps) past the duty's reach, either way
     - calibration failure with that code at the end it points to and its bit of the events register set, lock never declared
   * - edge_override, edge_tracking
     - tt
     - overridden codes kept through the calibration and calibrated after release, balance following a drift of three steps in lock

The calibration and cold-start cases of ``signoff sim signoff/rivulet_quad.toml logic`` end as below. The time runs from power-up to locked, and the calibration's logic cycles are those with the sequencer in the calibration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rate
     - Cold start
     - Calibration cycles
     - Calibration cases, 49.75% and 50.25% duty
   * - tt
     - 150 MHz
     - 3.07 µs
     - 90
     - 3.07 and 3.29 µs
   * - tt
     - 125 MHz
     - 4.17 µs
     - 90
     - 4.17 and 4.42 µs
   * - slow
     - 150 MHz
     - 3.29 µs
     - 98
     - 3.07 and 3.29 µs
   * - slow
     - 125 MHz
     - 3.69 µs
     - 90
     - 3.69 and 3.94 µs
   * - fast
     - 150 MHz
     - 3.29 µs
     - 90
     - 3.29 and 3.50 µs
   * - fast
     - 125 MHz
     - 4.58 µs
     - 90
     - 4.58 and 4.84 µs

lock_near_lower_125, whose search runs to band 7, locks at 5.38 µs.

The line steps of loss_and_relock and reference_gap go up because below vl the line spans more delay down to vmin than the eight bands span between them, so a lock point below vmin leaves no band to relock in. The rate_change cases check the bandwidth last, so a case that misses only the bandwidth has passed every other check.

The bench prints the number of failed and passed cases, and ``unreachable_flagged`` is 1 when every unreachable case passes. The reset test holds rst_n low for the first half of the reset and ref_ok low throughout it, with the clock running and ref_fast high, then releases ref_ok and runs with ref_fast in bursts. It then stops the clock with ref_ok low for a gap and runs again. It reads every register on the way and counts output bits that are X or Z at any sample.

Two rate_change cases miss only the bandwidth in the logic run of the sign-off tool (``signoff sim signoff/rivulet_quad.toml logic``). The reset trim table is the typical corner's, and it leaves the loop under the 2 MHz row at slow in band 0 at 150 MHz, as the model's own bandwidth rows show for that corner.

.. list-table::
   :header-rows: 1

   * - Case
     - Final band and trim
     - vctrl
     - Bandwidth
   * - rate_change_slow_125_150
     - 0, 7
     - 0.592 V
     - 1.93 MHz
   * - rate_change_outside_slow_125_150
     - 0, 7
     - 0.753 V
     - 1.74 MHz
