Design review
=============

The plan was read by reviewers who had no part in it, with the requirements and the plan alone, and each fault below was shown by a concrete case. The plan was then fixed. Later findings come from a second reading of the plan (13 and 14), from measuring the first landed circuit (15 to 17), from measuring the circuit with its core drawn and extracted (18 to 20), and from measuring the released circuit, its model and its supply (21 to 23), with a review of the plan beyond the specification (25 to 27), and from measuring the supply fix's release with a review of the noise plan (30 to 37, 39). Row F is the planted fault of the supply-rejection step. The last column names the run that covers each case. Runs are ``signoff sim signoff/aurtide.toml BENCH`` on the schematic unless stated, and their results are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The common-source VSG is RD's drop while I_CG is mirrored, so at ss_cold the common-source current falls several-fold and at sf bp - bn exceeds the trim span.
     - Blocks the specification
     - The common-gate current comes from a fixed reference and the common-source device is sized for equal current at the photodiode's real DC.
     - cal prints ``final_code`` at every CI corner, and ac holds the balance (row balun_balance). The currents were recorded from an operating point of the schematic, I_CS/I_CG 0.92 to 0.99 (design notes, review runs), since the drawn balun holds XMCG and XMCS finger by finger. ``make crossings`` runs cal at sf and fs: codes 15 and 14, balance 1.02 and 1.04 (doc/crossings.md).
   * - 2
     - The input DC ignored the photodiode's 10 kOhm, about 120 uA on top of the 50 uA held, so the balun was off by 175 mV at the reset code.
     - Blocks the specification
     - Balance and headroom are designed with the bench's photodiode model in place.
     - cal prints ``offset_before_mv`` for every sample at every corner (row offset_before_cal).
   * - 3
     - Switching the half unit off moves LSB/4 and leaves a residue of -3/4 to +1/4 LSB.
     - Blocks at ss_hot
     - The half unit sits on dacn during the search and moves to dacp when done rises.
     - dac prints ``half_step_lsb`` (0.5 within 10%).
   * - 4
     - The residue budget used the typical LSB. At ss_hot LSB/2 is 4.8 mV.
     - Costs margin
     - Residue budget taken at ss_hot, comparator sigma target 1.2 mV, span kept under 134 mV.
     - trim_span at every corner (112.4 to 123.6 mV), and the dac deck by hand with 10 mismatch seeds at each corner (110.0 to 124.6 mV, design notes, DAC trim span over corners). offset_after_cal with 10 samples at every corner, at most 9.40 mV.
   * - 5
     - Default adc_bridge thresholds turn a 100 ps clock edge into 0, x, 1, two posedges, so each decision lands on the previous trial.
     - Blocks co-simulation
     - Bridge thresholds within 20 mV of vdd/2, and rst_n low across two rising clock edges.
     - cal prints ``cal_cycles``, which equals the designed 28.
   * - 6
     - The two balun loads are identical, so a crosswise wiring fault passes LVS.
     - Blocks CI
     - The layout fault leaves out one load's vss contact instead.
     - Fault balun_load_open in ``signoff run signoff/core.toml``: LVS of the drawn balun fails with port vss short of one res_high_po end (design notes, drawn core).
   * - 7
     - With rst_n released while en is low, the search runs on an unbiased comparator and nothing restarts it.
     - Minor
     - The reset synchroniser takes rst_n AND en.
     - cal at tt with ``--at en_delay=200n``: done 745 ns after the release, code 21 as without the delay (design notes, review runs).
   * - 8
     - vbg falls to about 0.16 V at ss_cold and 1.71 V, below the saturation of its sink, and bp leaves its window.
     - Costs margin
     - The common-gate pfet sits in its own well tied to its source, and vbg comes from a fixed reference.
     - cal prints ``vbg_v``, ``bp_v``, ``bn_v`` and the common-gate pfet's ``mcg_vds_v`` at every CI corner. On the extracted core vbg is 76 mV at ss_cold, from a resistor branch with no saturation limit, and the pfet's VSD is 0.50 V at ss_hot and 0.89 V at ss_cold, with bp and bn at 0.208 and 0.207 V there (design notes, review runs).
   * - 9
     - Transimpedance and noise budgets ignored the common-gate input that shunts RD.
     - Costs margin
     - Budgets rebuilt with Zt = 2 A_sf RL x/(1 + x).
     - noise prints the largest device contributions at every corner. At tt and ss_hot the common-source side leads (design notes, review runs).
   * - 10
     - The search fired its MSB 140 ns after release, before the bias filters settled.
     - Blocks calibration
     - 16 settling cycles after the release, and the chain's data from 1.0 us.
     - cal runs with en rising at the reset release at every CI corner. ss_cold and ss_hot end at codes 14 and 15 after 28 cycles, at +0.63 and +6.57 mV, with vbg bypassed around its filter while hold is high (design notes, review runs).
   * - 11
     - CI time left out the faults and 2-core machines.
     - Minor
     - Run time caps on every bench.
     - Timed CI runs on 8 cores, in the design notes: 3 min 2 s before the model, logic and threshold benches, 10 min 35 s with them. No run on 2 cores has been timed.
   * - 12
     - Once aurtide_rgc is drawn, a SPICE patch of RD moves no figure.
     - Blocks a planted fault
     - rgc_load_short patches the layout script.
     - Fault rgc_load_short (tests/faults/rgc_load_short.patch) draws RD 6.7 um long in place of 26.7 um, and its build remakes the GDS. In ``signoff run signoff/aurtide.toml --only faults -j 2`` the fitted transimpedance fell to 40 to 103 Ohm and model_eye failed at every corner (3.95 mV at tt), so the fault was caught (design notes, planted fault rgc_load_short).
   * - 13
     - A replica loop setting vbg from the difference of I_CG and I_CS reverses its sign at x = gm_cs RD = 1.
     - Blocks start-up or stability
     - No such loop is built. vbg is a fixed, filtered replica of the common-gate VSG, and the common-source current is copied from a one-finger replica of the common-gate device through two mirrors, which forms no loop.
     - cal prints vbg, bp and bn at every corner, and the ac bench the balance. I_CG and I_CS were recorded on the schematic.
   * - 14
     - With en low and light present, iin rises above vdd and M2's gate oxide is overstressed.
     - Reliability
     - The clamp pfet from iin to vdd is W 10 um, and en also cuts the follower and DAC references.
     - powerdown prints ``iin_over_vdd_mv`` (at most 50 mV, at 1.71 and 1.89 V) and ``idle_ua`` (at most 60 uA) at every CI corner, project rows iin_clamp and idle_current. Worst 37.2 mV at ss_hot and 1.71 V, idle 51.0 uA.
   * - 15
     - The landed balun is balanced in DC only (bp 1262 Ohm, bn 278 Ohm at 100 MHz and tt).
     - Costs 4 dB of transimpedance
     - The common-source gate is AC-coupled and biased from a one-finger replica of the common-gate device, and both devices take L 0.25 so that their gm track.
     - ac prints ``balance`` at every CI corner, project row balun_balance (0.8 to 1.25): 0.98 to 1.06, and 0.97 to 1.08 at the crossings.
   * - 16
     - Transimpedance margin is spent on bandwidth (60.48 dBOhm at ss_cold).
     - Costs margin
     - The balanced balun adds about 4 dB, and the bandwidth falls to 823 MHz at ss_hot on the drawn core.
     - ac and noise at every CI corner on the extracted core: at least 63.93 dBOhm (ss_cold), at most 8.78 pA/rtHz (ss_hot), bandwidth at least 822.9 MHz (ss_hot).
   * - 17
     - The comparator decides wrongly near threshold at ss_hot, ending calibration at +6.6 mV.
     - Costs margin
     - The clock kick on the buffer outputs was turned differential by the unbalanced balun. With the balun balanced, every decision at ss_hot is right. The kick of one sign that remained is finding 19.
     - comp prints the offset without mismatch at every corner, project row comparator_offset_nominal (within 2.5 mV), now +0.10 to +0.50 mV on a ramp at the search's 50 MHz. cal without mismatch on the extracted core ends within 3.1 mV at every corner, and offset_after_cal within 12 mV over 10 samples a corner.
   * - 18
     - The comparator's output latch passes through its forbidden state. With 1 mV in and a 50 MHz clock, on and op fell together to about 0.7 V, set_n and reset_n were both low for 1.3 to 2.8 ns and q settled 2.5 to 4.9 ns after the edge, so at the comp bench's 200 MHz the precharge race decided near threshold.
     - Bench and circuit measured different comparators
     - Latch pfets W 8, L 0.15 hold the latch's common mode up while it parts, the input pair is W 16, L 2 at the same 32 um2, and the first output inverters have a pfet of W 0.42, which lowers their threshold. The offset ramp now runs at 50 MHz.
     - comp prints ``both_low_ps`` and ``decision_1mv_ps`` at every corner, project rows comparator_both_low (0) and comparator_decision (at most 2000 ps): 0 ps and 1001 to 1707 ps. comparator_offset 1.14 mV sigma over 30 samples at tt (design notes, comparator latch).
   * - 19
     - The whole circuit's decision threshold sits at +5 to +7 mV, so calibration without mismatch ends at +5.3 (tt) and +6.6 mV (ss_hot), beyond half an LSB.
     - Costs margin
     - The tail's fall draws the input pair's charge from outp and outn, and the balun turns part of that common-mode kick differential, since bp drives bn and not the reverse. Longer loads did not cure it. A 9.5 kOhm resistor in series with each comparator input and 210 fF to vss supply the charge locally.
     - threshold bench at every corner, project rows decision_threshold (within 1 mV) and decision_threshold_step (resolution at most 0.5 mV): +0.06 to +0.51 mV. The ramp is placed from an ac point rather than around 50 uA, because with half high the output moves only 0.07 to 0.1 mV/uA at DC. Calibration without mismatch ends at -3.09 to +0.63 mV, and offset_after_cal is at most 7.91 mV over 40 samples (design notes, decision threshold).
   * - 20
     - ``make sim`` stops on a fresh clone with no GDS for the drawn cells, since sim depended only on the RTL.
     - Minor
     - sim builds the GDS, the RTL and the model first, and writes the chain's eye and calibration trace to build/sim.
     - ``make sim`` on a fresh clone with an empty HOME: 217.41 mV of eye, 0 bit errors, 3.618 mW (design notes, fresh clone).
   * - 21
     - The comparator's kickback filter remembers the last decision. At ss_hot with +0.3 mV held after four low decisions the decisions alternate, since each decision's kick drains from XCFP and XCFN through the 9.5 kOhm feed with a time constant near 4 ns and part of it is still there 20 ns later.
     - Costs margin
     - The feed is 7.2 kOhm, the filter caps 100 fF, and the input pair W 16, L 1.5, so the kick drains between decisions while the filter still keeps it off the buffer outputs.
     - comp prints ``memory_mv`` at every CI corner (levels of +-1 and +-0.3 mV held four cycles each after decisions of the opposite sign), project row comparator_memory (at most 0.1 mV): 0.007 to 0.031 mV. comparator_offset 1.12 mV sigma over 30 samples, decision_threshold +0.08 to +0.35 mV (design notes, comparator memory).
   * - 22
     - The model leaves out the low-frequency corner. The transistors' transimpedance falls from 67 to 40 dBOhm below 460 to 750 kHz, so the model's PRBS-15 eye shows no baseline wander.
     - Costs model fidelity
     - The model carries the corner as a zero and a pole fitted from the ac sweep from 1 kHz. Where a response has no corner (the fault rgc_load_short), the fit turns the shelf off and says so.
     - model prints ``low_corner_khz``, ``model_low_corner_khz`` and ``low_corner_error_pct``, project row model_low_corner (at most 10%): 0.12 to 1.09% in the final sign-off run. The runs bench (PRBS-15 window with the runs of 15 ones and 14 zeros) holds runs_eye and runs_errors (design notes, low-frequency corner and long runs).
   * - 23
     - The differential output follows the supply, +4.4 dB per volt at 100 MHz at tt and +5.9 dB at ss_hot on the extracted core, because the balun's bias is referred to vss.
     - Costs margin, no row in the specification
     - vbg from a sink-fed replica filtered to vdd at 100 kHz, a bleed under RD, a pfet source in place of RB, cascodes on the common-source device and its replica, the DAC's unit gates filtered to vdd, and XCC's bottom plate shielded to vdd.
     - psrr at every CI corner on the extracted core, rows psrr_1mhz, psrr_10mhz and psrr_100mhz (at most -20 dB): worst -16.4, -21.4 and -15.0 dB in the final sign-off run. psrr_10mhz is met, and the other two stay pending after four recorded attempts (design notes, supply rejection).
   * - 25
     - The supply budget left out RS. iin moves 0.14 V per volt through RB, which RS and the photodiode's 10 kOhm turn into 99 uA per volt of M1 current.
     - Blocks the psrr rows
     - M2's load is a pfet source from a supply-referred bias, so iin moves 0.010 to 0.036 V per volt at 100 MHz at tt, ss_hot and ff_cold. At ss_cold it still moves 0.15, since rgc.g sits 0.16 V below vdd there and leaves the load in triode. The local loop was measured again.
     - psrr probes iin at every CI corner. loop on the extracted core: 51.4 deg at worst (ss_hot), row stability and core_stability.
   * - 26
     - A vdd-referred vbg from a sink has no headroom at ss_hot with the released RD drop and VSG (vbg near 0 V against 0.25 V and up).
     - Blocks the fix of 23
     - A bleed supplies part of M1's current under RD, so vbg sits at 0.29 to 0.47 V over the CI corners, and the sink runs at the ibias diode's low density.
     - cal prints ``vbg_v`` and ``sink_margin_v`` for every sample at every CI corner: at least 0.276 V (ss_cold) and 0.141 V (ss_hot) in the final sign-off run.
   * - 27
     - A sink-fed vbg replica settles ten times slower from en than a resistor branch, and vbg still moving at the first decision returns as tens of mV of offset.
     - Blocks calibration
     - The replica runs at 100 uA, and the hold switch XMFH bypasses the vbg filter during reset and search.
     - cal prints ``vbg_first_mv`` and ``vbg_done_mv``, vbg at the first decision and at done against its value after done: 0.45 to 0.70 mV over every sample and corner, which is the hold switch's charge at release rather than settling. offset_after_cal at most 6.72 mV over 40 samples.
   * - 30
     - The supply fix spent the noise stretch row: 10.86 to 11.30 pA/rtHz over the CI corners (9.19 before), with the bleed XMB at 5.04 pA/rtHz, XRVP at 2.59 and XMPL at 2.46 at ss_hot.
     - Costs the specification's goal
     - The bleed degenerated by 1.3 kOhm and biased from its own filtered replica, vbp, vbc and the bleed's gate filtered out of the band.
     - noise at every CI corner on the extracted core, project row noise_10pa (at most 10 pA/rtHz): 9.09 to 9.81 pA/rtHz over the CI corners, worst at ss_cold, in the noise step's full sign-off run (design notes, noise).
   * - 31
     - The offset after calibration is read while it still moves: +1.0 to +2.7 mV over the first microsecond after done, read 30 to 90 ns after done.
     - Costs residue margin
     - The cause is the charge of the hold switches XMH and XMFH on csg and vbg, which drains through XRB and XRF. Two dummies on the complement of hold take it back.
     - cal and cal_low read the residue at done + 30 ns and done + 1 us and the rows take the larger. cal prints ``offset_drift_mv``, ``csg_step_mv`` and ``vbg_step_mv``: without mismatch the residue moves by -0.12 to +0.02 mV between the readings, and csg by at most 0.05 mV at the release; over the 40 samples the move is -0.82 to +0.58 mV, and offset_after_cal is at most 6.56 mV (design notes, noise, hold charge dummies).
   * - 32
     - Supply rejection rises above 30 MHz, to +2.9 dB at 1 GHz at ss_hot.
     - Quoted, no row
     - None in this step. The filters and the bleed's compensation lowered it.
     - psrr_1ghz printed at every corner: +1.57 dB at worst (ss_hot) in the noise step's full sign-off run, against +2.9 dB before.
   * - 33
     - Without the bleed vbg has no headroom at ss_hot, and a smaller RD is a resistor bleed by another name.
     - Blocks the noise fix
     - The bleed stays at 160 uA and is degenerated toward its floor. Less balun current was tried and dropped, since it cost the bandwidth stretch row and the common-gate current collapsed at ss_cold.
     - cal prints ``vbg_v`` and ``sink_margin_v``; noise prints ``bleed_margin_v``, project row bleed_margin (at least 0 V): vbg at least 0.281 V and the sink's margin at least 0.147 V over every sample, the bleed's margin at least 62 mV (ss_hot).
   * - 34
     - Less current in M1 has about 10 uA of room at ss_hot before the input range and the phase margin fall.
     - Limits the noise levers
     - M1's current is kept.
     - rate prints ``m1_ones_min_ua`` and ``m1_hold_ua`` (quoted row rate_m1_ones), and ``make modes`` records them for the input range; `make modes` was not run again in this step.
   * - 35
     - Degenerating XMPL costs headroom that ss_cold lacks.
     - Limits the noise levers
     - XMPL is left undegenerated. Only its bias line is filtered.
     - psrr probes iin at every corner; loop row on the extracted core: 50.5 deg at worst (tt), rows stability and core_stability.
   * - 36
     - vbp's filter bypass injects its release charge onto the gate capacitance alone.
     - Costs residue margin
     - vbp's pole is made with 2.3 pF of MIM to vdd, which takes the bypass charge.
     - cal prints ``vbp_step_mv``: -0.01 to -0.03 mV (design notes, bias filters and the residue after done).
   * - 37
     - A filter on vbf buys almost nothing, since its noise is common mode at the outputs, while XMPC's and XMN1's noise reaches the input through vbc.
     - Costs noise
     - vbc is filtered by 0.65 pF of MIM to vdd, a pole near 25 MHz that settles within the wait. vbf is not filtered.
     - noise at every corner: the bias block under 0.5 pA/rtHz at ss_hot (design notes, bias filters and the residue after done).
   * - 39
     - The psrr bench moves vdd alone, while iin follows vss, so a bounce of vss against the photodiode cathode enters as signal current.
     - Quoted, no row in the specification
     - None inside the IP can reject it. The datasheet states that the cathode must return to the IP's vss pad or share one ground with it.
     - ground prints the output per volt of vss alone and of both rails at 1, 10 and 100 MHz and 1 GHz at every corner, quoted rows ground_* and rails_*: at 100 MHz -4.2 dB for vss alone and -3.3 dB for both rails at worst (ss_hot), and up to +11.5 dB at 1 GHz (tt) (design notes, ground).
   * - 40
     - On the drawn top, bp, bn and the DAC's outputs first ran on m5 over the balun's 2 pF cap, whose m4 plate is rgc_out: 14 and 9.6 fF of coupling, and the bandwidth at tt fell from 1063 to 802 MHz.
     - Costs bandwidth
     - The DAC, the buffer and the comparator form a row under the balun, and bp and bn run down over its loads: 892 MHz at tt. The leaves' own wiring on bp and bn remains (design notes, drawn top).
     - bandwidth at every corner on the extracted top, at least 703.7 MHz (ss_cold) against 600 MHz; the 800 MHz stretch row is missed at ss_hot and ss_cold.
   * - 41
     - The drawn comparator's wiring on minimum-size output logic put its 1 mV decision at 2.47 ns at ss_cold, over the 2 ns row.
     - Fails a row
     - The output inverters and the NAND latch are three times minimum and the latch nfets are at L 0.25.
     - comp on the extracted comparator: 1747 ps at ss_cold; comp_decision_1mv on the comparator alone in the drawn configuration.
   * - 42
     - On the flat extraction of the top the IP's devices are renumbered, so the benches' probes of M1's fingers, XMB and XMN0 stopped their runs.
     - Check cannot run
     - noise, cal and rate read a copy of each device outside the IP, held at its terminal voltages. The copies carry no mismatch of their own, so rate_m1_ones and the sink margin are nominal.
     - noise, cal and rate at every corner on the extracted top.
   * - 43
     - Under a planted layout fault signoff keeps only the top cell's labels, so the psrr bench's probes of bp, bn, vbg, rgc_out and rgc_g voided every run and vbg_filter_to_vss counted as not caught.
     - Check cannot run
     - The psrr bench probes its pins alone.
     - vbg_filter_to_vss in the faults check of ``signoff run signoff/aurtide.toml``.
   * - 44
     - The decision threshold of the whole circuit reads -1.18 to -1.88 mV on the extracted top, while the drawn comparator alone decides within 0.21 mV.
     - Fails a project row
     - Not yet traced; pending.
     - threshold at every corner on the extracted top.
   * - 45
     - The datasheet kept the extracted core's figures after the top was drawn, and omitted when rst_n may be released and that held trim nulls offset only where found.
     - Documents
     - Regenerated from the top's run; both stated.
     - Clean-clone ``.ci/run``.
   * - F
     - Fault vbg_filter_to_vss: the vbg filter capacitor's bottom plate returned to vss in layout/core.tcl.
     - Planted fault
     - The fault entry names psrr_10mhz, which is met at every corner, since psrr_100mhz is pending.
     - ``signoff sim`` of psrr at tt with the patch (third attempt): 10 MHz from -23.6 to +3.9 dB. Caught by psrr_10mhz in the faults check of the final ``signoff run signoff/aurtide.toml``.
