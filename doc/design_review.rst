Design review of the Sulvo plan
===============================

One round before design work, by reviewers who had only the specification and the plan; each finding below
has its failing case (short form), severity, the fix taken and the test or run that covers it. "Later" names
the part of the work that will add the covering run; until then the row stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - sev.
     - fix
     - covered by
   * - R1
     - 4 % coarse steps against a 150 ps window: aid gain R = 5–11, the 600→850 MHz hop never settles
     - blocker
     - coarse step ≤ 1 % of f; window 250–600 ps; aid jump through the modulator. The model sweep here
       also showed the aid limit-cycling with two cycles of latency: the aid now waits two cycles after
       each action (hold-off) and jumps by one window (λ1·T = τ_dz)
     - ``dco`` bench (``coarse_step_max_pct``); ``loop`` at tt (``fa_actions``, ``locked``); later:
       model ``hop_settling``
   * - R2
     - LMS deadlock: 30 % gain preset leaves residue over the window, aid never idles
     - blocker
     - acquire at integer N, then fraction and LMS with the aid blocked 32 cycles
     - later: model ``cold_start``, logic bench
   * - R3
     - N·β·K_T = 8 ps gives 5.6 MHz bandwidth and 7.7 ps limit cycle
     - serious
     - fine LSB ≤ 0.015 % of f; β set per band from the measured K_T; acquisition gains until lock, tracking
       gains after
     - ``dco`` bench (``kt_ps_min``/``max``); later: model ``loop_bandwidth``, ``jitter``
   * - R4
     - 64 bands with 0.04 % LSB give ≤ 4.3:1 capacitance, 3.3–4.0 needed
     - blocker
     - 9-bit coarse, 8-bit fine on a MIM-divided sub-node
     - ``dco`` bench: ``fmin_mhz``, ``fmax_mhz``, ``band_overlap_min_pct``
   * - R5
     - a 1×1 µm MIM switched alone is ~0.1 % of f, 7–10× the fine LSB
     - serious
     - fine units on a sub-node behind a coupling MIM
     - ``dco`` bench: K_T per band
   * - R6
     - off-switch drains float and swing below vss
     - serious
     - off drains biased to about vdd/2 through ≥ 100 kΩ kit poly-R
     - ``dco`` bench: code-0 frequency with the bias (``f_code0_mhz``)
   * - R7
     - band search by PFD sign majority reads carried phase
     - serious
     - restart divider and PFD on the reference each step; read the sign at the window's end
     - later: logic bench band-search case
   * - R8
     - sign search with fine at mid returns the floor code
     - serious
     - search with fine at 25 %
     - later: model ``cold_start`` at 500, 812.5, 1000 MHz
   * - R9
     - kit subcircuits ignore ``mult`` alone; binary fine MSB step 7 LSB
     - serious
     - ``m=`` and ``mult=`` both set; unary fine MSBs; coarse cells copies of one cell
     - ``dco`` bench: ``fine_dnl_lsb``, ``band_overlap_min_pct``
   * - R10
     - DTC taps and fine LSB track differently: −38 dBc sawtooth spur
     - serious
     - each tap loaded with the fine unit's MIM; second LMS gain (taps per fine LSB)
     - ``dtc`` bench (``fine_range_taps`` over corners); later: ``fractional_spur``
   * - R11
     - DTC code changing while an edge is in the chain: runt edge and slip
     - serious
     - codes registered inside the DTC on its output's falling edge and p inside the divider on its output
       edge; the logic updates on the reference's falling edge, so (p, dc/df) of one update both act on the
       same feedback edge; one pipeline, bit-true in ``model/loop.py``
     - ``loop`` bench at tt (no slip over 125 cycles); ``tests/rtl``
   * - R12
     - jump as a DTC offset overflows at 500 MHz and biases LMS
     - minor
     - jump enters the modulator's accumulator
     - ``tests/rtl`` (dsm jump case); later: model LMS case
   * - R13
     - at integer N, sgn(q − ½) is constant: g random-walks
     - minor
     - freeze LMS at zero fraction; DTC ≥ 2.4 ns
     - ``dtc`` bench ``range_ns``; later: logic bench
   * - R14
     - 1 % INL at N = 16 + 1/64 gives −33.7 dBc
     - serious
     - INL ≤ 0.3 % of the used span; two LMS gains
     - ``dtc`` bench (``inl_pct``); later: ``fractional_spur``
   * - R15
     - corrector offset and sensing its own output leave the mux and buffer uncorrected
     - serious
     - offset ≤ 10 mV 3σ by area; sense at clk_out
     - ``dcc`` bench (``duty_cycle``: 10 samples, 40 % and 60 %, three corners)
   * - R16
     - static-modulus divider bench never switches 3↔4 active cells
     - serious
     - bench with N stepped every period (15/16, 16/17, 20/21), driven by the DCO at fmax
     - ``divider`` bench: ``modulus_errors``, ``moduli_checked``
   * - R17
     - BBPD zero ≠ DZD zero; one λ1 can't serve 100–250 ps windows
     - minor
     - one bench measures both zeros; λ1 set per corner from the measured τ_dz
     - ``detector`` bench; ``loop`` bench sets λ1 from it
   * - R18
     - ss_hot/ff_cold miss the speed extremes
     - serious
     - corners tt, ss_cold, ff_hot
     - every row (corners in ``signoff/sulvo.limits.toml``)
   * - R19
     - bandwidth at ss/ff undefined with noise at tt only
     - serious
     - ISF and ``.noise`` at every corner
     - later: model ``loop_bandwidth``
   * - R20
     - benches reading each other's results
     - serious
     - each bench measures what it needs itself (the ``loop`` bench calls the block benches' functions);
       logic bench on committed parameter sets
     - ``loop`` bench; later: logic bench
   * - R21
     - loop CPU 30–36 min a corner; corrector bench 27–53 min
     - blocker
     - MOSFET count per block in the README; two steps in one run; corrector from its preset; PWL-stepped
       code benches; two-run fallback where a corner passes 30 min. Measured here: 755 MOSFETs, 25 ms an
       accepted time point, about an hour for 82 cycles at tt (``minutes = 115``), over the 30-minute aim
     - README table of MOSFET counts and bench times; CI time; the fallback runs come with the corners
   * - R22
     - fallback runs could not meet rows written for one settling run
     - blocker
     - ``lock_corners`` covers both; ``transistor_cycles`` ≥ 80 at tt, ≥ 10 every corner
     - ``loop`` bench prints ``transistor_cycles``
   * - R23
     - lock by edge count over 20 cycles resolves 3077 ppm; a stuck DZD could pass
     - serious
     - interpolated crossings; the magnitude of Δt within the measured window on each of the last 64 cycles, lock flag and
       aid idle; frequency from the fitted phase slope
     - ``sulvo/lockfig.py`` with ``tests/test_measure.py``; ``loop`` bench
   * - R24
     - model agreement blind to a 2× gain error; settling time quantised to cycles
     - serious
     - two steps (aid, bang-bang only), interpolated settling, RMS trajectory share
     - ``loop`` bench runs both steps; later: ``model_agreement``
   * - R25
     - count rows pass when nothing runs; −1 sentinels pass
     - serious
     - companion ``_checked`` rows, fmin floor, NaN for no value (``spice.figure`` refuses one)
     - ``divider_moduli_checked``, ``postdiv_ratios_checked``, ``dco_range_low``
   * - R26
     - mismatch only on the corrector
     - serious
     - ``fractional_spur_mismatch``, ``dtc_gain_error_mismatch``
     - later: model rows
   * - R27
     - CI installs unstated; Verilated d_cosim model must be built
     - serious
     - ``.ci/run`` installs pinned packages, builds ``make cosim``, runs with an empty HOME
     - CI on a clean clone
   * - R28
     - a dead aid still passes both lock rows
     - serious
     - ``frequency_aid_acts`` ≥ 1
     - ``loop`` bench ``fa_actions``

Second review of the plan
-------------------------

Three cases found later by reading the specification and the plan; each was run on the block it names before
its fix was chosen.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - sev.
     - fix
     - covered by
   * - S1
     - post-divider at ÷2–÷8: clk_out is 50 % whatever the corrector does, so its loop is open; the OTA
       integrates its own error and vctl runs to a rail (run here at tt, ÷2: 44–58 mV/µs, corrector output
       at 28 % duty for 40 % in), and a return to ÷1 starts far from 50 %
     - serious
     - the select bits enter the corrector; away from ÷1 its own output joins the sense filter through a
       20 kΩ resistor and a transmission gate, so the loop stays closed through the post-divider's input
     - ``dcc_ratios`` bench at every corner: ``dcc_out_duty`` and ``duty_return`` rows
   * - S2
     - hop between fractional channels (N 10.25 → 19.75 at ff_hot): the DTC gain is wrong by N_old/N_new,
       the residue spread (704 ps) outgrows the window, and an LMS frozen outside the window never corrects it
     - blocker
     - rescale the gain by N_old/N_new at each word write; once the frequency has settled, run the LMS outside
       the window with the aid held (rule in the logic's notes)
     - logic bench case ``frac_hop_ff_hot`` on the RTL (N 10.25 → 19.75, LMS on; row ``logic_bench``) and
       tests/test_model_hop.py
   * - S3
     - a DTC code loaded on ckfb's fall while the edge is still in the line: on a large upward step the new tap
       is still high and ckfb rises twice
     - serious
     - the code latch opens when the end of the whole path (fb) returns idle, and bypassed long stages are
       held idle; the sweep here found no second edge before or after, but found the latch closing after the
       logic's code change at ss_cold (−0.25 ns) and split dc/df codes near the close, both fixed
     - ``dtc_step`` bench at every corner: edge, delay and margin rows

Review of the first loop
------------------------

Thirteen cases found by reading the first loop's netlists, benches, logs and waves (one diagnostic simulation);
each fix keeps its failing case as a test or a bench figure.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - sev.
     - fix
     - covered by
   * - L1
     - CI took 98 of its 120 minutes (109 on a clean clone) with the transistor loop, the longest bench, listed
       eighth; the loop bench took 50 minutes alone (presets 10, settling 40)
     - blocker
     - benches listed longest first (loop, model first); in the loop deck ``xtrtol`` restored to 7 (ngspice
       cuts trtol to 1 in a deck with XSPICE devices: 17 % of steps were rejected, 2.4 % after) and device
       bypass: 30.2 → 26.2 ms a point, 50.9 → 42.2 points a ns; 80 cycles; presets from fewer, shorter runs
       (3.2 min); ``dtc_step`` in CI as one pass of 80 changes a high time, the whole sweep as
       ``make dtc-step-full``; the 10 µs corrector run as ``make dcc-long``. A leaner DTC latch (21 % cheaper a
       point) and a unit-cell DTC were tried and reverted (see the DTC note)
     - ``loop`` bench figures ``settle_ms_per_point``, ``settle_minutes``; CI time in the README
   * - L2
     - DCO carry 255→256 stepped 28.5 ps against a local 3.7 ps: each on bit loaded its ring node with 100 kΩ
       through its switch (overlap −25 / 20 / −77 %)
     - serious
     - one instanced coarse unit cell (MIM, switch, drain wire) with a driver per cell; each bit's off drains
       biased by its own poly-R divider off the inverted control, nothing returned to a ring node
     - ``dco`` bench: ``band_overlap_min_pct`` 52.1 / 50.5 / 51.5 %, own row ``dco_coarse_monotonic``
       (0 wrong-sign steps of 10 at each corner)
   * - L3
     - fmin 563 MHz at ff_hot (row ≤ 500), fmax 1064 MHz at ss_cold (6 % margin)
     - serious
     - 2.7 µm coarse units, wire loads from the bank's floorplan (201 fF on n2 and n3), wider ring
     - ``dco`` bench: fmin 313 / 194 / 453 MHz, fmax 1462 / 1080 / 1776 MHz
   * - L4
     - corrector at ss_cold: runt outputs passed every other time by the post-divider gave a half-rate clk_out
       near 50 % (false lock, sample 1); sample 9 stopped at 90 ps ("Timestep too small")
     - serious
     - three restoring inverters to ``out``, an always-on 100 kΩ sense from ``out``, split MIMs as the power-up
       preset, supply-ramp start; duty measured only where clk_out rises once each ckv period
     - ``dcc`` bench: 60 of 60 mismatch runs 49.19–51.19 %; ``measure.duty_per_reference`` tests
   * - L5
     - the divider's TSPC p register was benched only at the DCO's fmax
     - minor
     - p stepped every period at 10/11 (500 MHz) and 20/21 (1000 MHz); the register holds, kept
     - ``divider`` own rows ``divider_loop_rate_errors`` (0 of 48 periods at each corner)
   * - L6
     - a no-error run whose phase decays 150 ps over 10 cycles read +53.8 ppm
     - serious
     - frequency fitted only once the last step has recovered, over ≥ 32 cycles; the settled phase read from
       the run's tail
     - ``tests/test_measure.py`` (0.00 ppm; a recovery inside the last 64 cycles)
   * - L7
     - feedback at twice the rate read locked (nearest-edge pairing)
     - serious
     - one feedback edge a reference cycle or the figure fails; ckv periods counted in each divider cycle
       against the modulus the logic set
     - ``tests/test_measure.py``; ``loop`` figures ``ckv_count_errors``, ``ckv_count_mean_last64``
   * - L8
     - the loop bench's register design was untested; 2× ``gain_taps`` still read locked
     - serious
     - ``design()`` tested on known gains; with the whole logic's model a doubled DTC gain reads unlocked
     - ``tests/test_loop_bench.py``
   * - L9
     - the model had no loss of lock and was compared with the RTL on 20 cycles; the gain sweep was not committed
     - serious
     - the whole logic modelled bit-true; 12 random settings sets × 5000 cycles against Verilator, every output;
       the sweep is ``make model-sweep`` with its result (894 of 900 cases lock within 125 cycles)
     - ``tests/test_model_rtl.py``, ``tests/test_gain_sweep.py``
   * - L10
     - BBPD zero +11.2 ps at ff_hot, DZD hysteresis 27 ps at ss_cold, DTC LSB 2.19 ps and INL 0.32 % at ss_cold
     - minor; the INL's cost: serious (model)
     - circuits kept: with range ≥ 2.4 ns at ff_hot the LSB at ss_cold can't fall below ~2.1 ps unless the fine
       bank's corner spread tracks the taps (2.73:1 against 2.48:1). Costs in the sampled model on the committed
       parameter sets (``make model-detector-costs``, noiseless and with 1 ps RMS seeded reference dither):
       BBPD zero ±11.2 ps at ff_hot: the loop bench's 1.5 τ_dz start and 0.5 τ_dz kick settle in 220–260 ns
       either way round (240–260 at 0 ps), locked; the locked phase moves with the zero (+10.6 and −11.7 /
       −11.8 ps against −0.6), peak 4.7 % of τ_dz; worst spur −43.8 / −43.9 dBc (−36.3 at 0 ps), dithered −42.3 /
       −44.3 (−46.6): no row at risk. Hysteresis ±27.4 ps at ss_cold: steps and spurs as without it, hop
       10.08 / 10.42 µs and 124 / 126 aid actions against 10.64 and 126, cold start 9.97–10.07 µs either way, no aid action
       in the last 20 µs: no hunting. DTC at ss_cold, INL shaped from the DTC note (stage error of stages
       0–3 and fine bow; not a measured table): the LSB costs nothing (its own quantisation −56 dBc open
       loop); the INL breaks the spur row: at k = 1 the sign-sign gain LMS settles 2.9–3.3 % off and the spur
       is −25.7 dBc (dithered −26.7); the plan's 2.0 ps / 0.30 % gives −26.2 dithered, the dithered sweep
       −32.3 dBc at 0.1 % and −36.0 at 0.05 %; the ratio LMS (μ_r = 4) does not remove it. The same error at
       the least-squares gain would give −39.2 to −41.0 dBc over the channels
     - ``doc/notes/detector_costs.txt`` (generated), ``tests/test_detector_costs.py``. Open, a fix for later:
       the k = 1 gain bias under INL (the DTC's INL or the LMS), with the spur bench at ss_cold on the
       measured table (not run); the plan's INL bound is a share of the used span (19.3 ps is 1.6 % of the
       1.23 ns at 812.5 MHz), the dtc bench's of its 6.09 ns range. Pending: spur rows. Later, the BBPD zero
       itself: the detector bench had driven ckfb twice as hard as the DTC's output stage, without the wire
       loads; driven as the DTC drives it, the zero is −6.1 / −19.7 / +4.8 ps at tt / ss_cold / ff_hot (detector
       bench development runs): within the plan's ±5 ps at ff_hot, outside it at ss_cold (cost not run there)
   * - L11
     - the aid flag rose at coarse 0/511 where nothing moves; the hold-off wrapped above 3; loss of lock counted
       in aligned 32-cycle blocks; λ1·T = τ_dz against the plan's ≤ τ_dz/2
     - minor
     - no aid step toward a rail; counter widths from their parameters; sliding 32-cycle window. λ1·T = τ_dz
       kept: the model sweep locks 894 of 900 cases with it against 872 at τ_dz/2 (the plan's rule leaves out
       the two-cycle latency and the hold-off)
     - ``tb_fa_filter``, ``tb_lock_detect``, ``make model-sweep``
   * - L12
     - the reset test printed a literal 37 outputs; netlists repeated each bit's devices by hand
     - minor
     - outputs counted by ``$bits`` and the reset bench reads the ports from the design; the DCO's banks are
       instanced unit cells. The DTC's unit-cell netlist found no operating point in the step deck at ss_cold
       and was reverted; drawn, the DTC is simulated from its extraction, and its schematic instances the
       layout's cells (tap pairs, code-latch bits)
     - ``reset`` bench (0 unknown of 73 bits); ``tests/test_reset_bench.py``
   * - L13
     - the DCO started with ``.ic v(n1)=0`` sat at a non-physical operating point at ff_hot (n2 = −2.47 V)
     - serious
     - the DCO, divider, loop, power and corrector decks start from a supply ramp (the divider's DCO deck, still
       on the ``.ic``, sat with its time step collapsed at tt once the bank was instanced); start-up is a row
     - own row ``dco_startup`` (≤ 0.84 ns after the ramp at every corner and code)

Review of the built specification
---------------------------------

Cases found by reading the built IP's netlists, RTL, model and noise runs, rerun where a figure is given; each
failing case was kept as a test or bench figure before its fix. B13–B17 (the supply, the DCO's margin and noise,
the logic's size) are later work and stand in ``signoff/pending`` where they have rows.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - sev.
     - fix
     - covered by
   * - B1
     - jitter and bandwidth judged with the stage weights' LMS off (μ_w 0, the reset), spur and gain error with
       it on (μ_w 5: jitter 5.74 ps); as shipped the worst spur read −31.2 dBc at tt, −27.8 in a mismatch sample
     - serious
     - one shipped state: the register reset (every LMS on, μ_g 7, μ_w 2, tracking step 12/16 LSB) is the
       model's default and every model and logic bench runs in it; a bench that departs says so (the noise and
       spur benches start in tracking, their DCO one band; the d_cosim wrapper's ties, datasheet)
     - ``model``, ``spur``, ``logic`` benches at every corner; register table in the datasheet
   * - B2
     - with the DTC calibrated (μ_w 1) the loop was 7.67 MHz wide at tt, 10.30 at ss_cold: one fine LSB was the
       smallest proportional step
     - serious
     - the fine code is the filter's u8.8 level through a first-order ΔΣ at the reference rate, the tracking
       step 0 + 12/16 LSB (``beta_trk_frac``); development runs: 2.65 / 1.68 / 2.12 MHz, jitter 2.86 / 3.13 /
       2.40 ps (estimates)
     - ``loop_bandwidth``, ``jitter`` (model bench); ``tests/test_model_rtl.py`` (the ΔΣ bit-true)
   * - B3
     - gain and stage weights share one scale that only the fine stage sees: at ff_hot the gain fell 76 % in
       266 000 cycles with w2 and w3 following
     - serious
     - one weight update in eight leaks: the stages in use step together toward their 2^k taps' sum (pins the
       shared scale), a stage out of use toward its own, and one leak step in four pins every stage; the gain
       LMS steps twice as far for 1024 cycles after the fraction turns on, so the gain settles before the
       weights take it up. Long run on each corner's spur table: 1500-cycle error ≤ 0.014 %, worst over 10^6
       cycles 0.28 % (ff_hot with the leak of the stages in use: 0.031 %, at most 0.083 %); on the model
       bench's 14-code table not met at ss_cold (1.37 %) and ff_hot (−1.70 %). Worst spur −50.0 / −48.2 /
       −47.4 dBc, −45.9 in the mismatch samples (CI run of 3ddd99b; a leak of each weight toward its own 2^k
       taps had cost −43.5 / −41.8 / −40.6)
     - ``make model-calibration`` (``doc/notes/model.md``); logic bench cold starts (gain within 2 % at 1500
       cycles; −0.20 / +0.20 / +0.92 % in the model on the bench's parameter sets)
   * - B4
     - the linear form counted the DTC's deterministic residue as white quantisation noise
     - minor
     - the detector error split by modulator phase: the linear form's quantisation noise from the random part
       alone; its share stated (89 / 25 / 50 % at tt / ss_cold / ff_hot)
     - ``model_linear_check``; ``doc/notes/noise.md``
   * - B5
     - one gain clamp in TRACK, then 20 000 quiet cycles and two ``clear_error`` writes: state ACQUIRE, N = 16,
       ``locked`` 0, ``error`` stuck
     - serious
     - a clamp is a one-cycle event: one loss, a lock judged afresh, a sticky user flag that ``clear_error``
       clears; after the clears: TRACK, locked, N = 16.25 (p = 17 on 16 of 64 cycles)
     - ``tests/rtl/tb_recovery.sv`` part 1
   * - B6
     - N 16.25 → 16.75, then ``dz_out`` every third cycle: 20 000 cycles held, 0 aid actions, 10 losses, no
       reacquisition
     - serious
     - a watchdog ends the hop's wait and hold 2048 cycles after the rescale: 1982 cycles held, 3003 aid
       actions, 2 losses, 1 reacquisition
     - ``tb_recovery`` part 2; ``test_model_matches_rtl_at_the_hop_watchdog``
   * - B7
     - ``restart`` was an AND of the band search's counter, used asynchronously by the MMD and the DZD
     - serious
     - a register, high in the same cycles; the same bands found
     - ``tests/test_rtl.py::test_restart_from_a_flop`` (Yosys: driven by a flop)
   * - B8
     - coarse code 0 for one cycle at every cold start
     - minor
     - the search offers its first trial (256) with its start
     - ``tb_top`` (coarse never 0 from reset)
   * - B9
     - no range checks: a word past the divider's range clamped p while the accumulator carried; ``search_wait``
       below 3; gains and μ unchecked
     - serious
     - ``pslverr`` and the old word kept for N outside 10.0–20.0, ``search_wait`` < 3, μ > 12, a gain, ratio,
       α or stage weight of 0; ``pslverr`` decided in the setup phase and registered
     - ``tb_regs`` (68 checks: each bad write and each bound)
   * - B10
     - clock stopped while the reset pin pulses: ``dc``/``df`` unknown one cycle after release (12 bits)
     - minor
     - the synchroniser releases on the sixth edge (five register levels need five)
     - ``reset`` bench's clock-stopped run (0 unknown of 73); ``tests/test_reset_bench.py``
   * - B11
     - the MMD's p register TSPC, held ~20 ns: a held-low output leaked to 0.68 V at ff_hot, a held-high one
       dipped to 0.93 V at ss_cold
     - serious
     - five static master-slave flops (keepers l = 2 so the write wins at ss_cold), and keepers on cell 4's two
       stage-2 nodes, which the leaky TSPC output had held at ff_hot; held 1.793 / 0.026 V at tt
     - ``divider_rates`` at every corner, 5 mismatch samples each (0 of 48); ``divider`` (24 moduli, 0 errors)
   * - B12
     - the restart hold generator written twice (MMD and DZD)
     - minor
     - one cell, ``circuits/restart_hold.spice``, instanced by both, its driver sized for the divider's load
     - ``tests/test_cell_lists.py`` (every bench's netlist holds it once); ``detector`` and ``divider``
       restart figures unchanged
   * - B18
     - the corrector at ss_cold, 40 % input, 30 mismatch samples of another seed: 3 of 30 with clk_out at half rate
       (2 of 30 on a second seed); the sign-off's 10 fixed samples pass
     - serious
     - the cause was the post-divider: its select latch came out of the supply ramp at ÷2 in those samples and
       its write window (one input pulse, 0.36–0.40 ns) could not rewrite it, while the corrector balanced on
       the ÷2 duty. The latch's clocked inverters and drivers doubled: written by pulses from 182 ps (262 before)
     - ``make dcc-yield CORNER=c``: 180 of 180 (30 samples of seed 1, every corner, both input duties;
       ``doc/notes/dcc.md``), seed 2 at ss_cold 30 of 30; ``duty_cycle`` at every corner
