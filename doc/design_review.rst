Design review
=============

The plan was read by reviewers who had no part in it, in three rounds (R1 to R7, R8 to R12,
R13 to R16). The first landed circuit, its waveforms and the plan revised for it were then
reviewed twice more (R17 to R24, R25 to R29). The signed-off macro was reviewed with 30
mismatch samples of its threshold blocks (R30 to R35), and the plan beyond the
specification by hand calculation (R36 to R41; R36 to R39 belong to the self-referenced
mode and power good, of which only the reference is built, as a first cut). Each line below is one fault they showed, with its failing case worked from
the plan, how severe it is, the fix now in the design, and the bench, row or run that
covers it. Rows named here stand in ``signoff/aloteg.toml``; a row that is not met yet is
in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 50 mV from rest: the pass device opens at once onto the 22 nF store, the store
       shares into 47 nF and falls below what the bias needs; under ``uic`` the pass gate
       starts at 0 V, so VOUT can pass 1.14 V with no working LDO.
     - high
     - EN (a hysteretic store detector ANDed with bias-good) holds the pass gate at
       VSTORE until the store is above about 2.1 V; t_rail counts only with the bias
       running and VOUT inside 8 %.
     - system bench (``system_coldstart``, ``coldstart_vout_peak``); ``en_rise``,
       ``en_fall``; the store dip in the start-up bench
   * - R2
     - A code trimmed with 1.8 V gate drive is read at 1.2 V in use; switches near
       0.5 V above VSS are then off, and all-low fuses give a rail below 1.14 V.
     - high
     - Every switch is gated at VSTORE through level shifters; all-low pins are the
       mid code (MSB inverted).
     - rail bench at every corner (code applied on FUSE0..4 at 0/1.2 V, VDDT = 0)
   * - R3
     - A PMOS D1 forward-biases its well every cycle; a diode-connected NMOS D2
       conducts through its source junction into the substrate.
     - high
     - D2's gate biased from a 1:20 replica so that its channel conducts first. D1 is a
       diode-connected PMOS whose n-well a bulk switch holds at the higher of X and OUT,
       because the kit's isolated-p-well diodes stop ngspice here; the plan's
       isolated-p-well NMOS is not built (doc/notes/well-diodes-stop-ngspice.md).
     - harvest bench: ``d2_junction_share``, ``d1_well_share``
   * - R4
     - C1 loads the tank while the diodes conduct, so f falls to about 125 kHz; a
       doubler sized at 50 mV delivers almost nothing at 40 mV.
     - high
     - Tank budgeted as Cgg + wiring + 0.25 C1; sized from the 40 mV row.
     - harvest bench at 40 mV (``harvest_40mv``), printing f and GATE's swing
   * - R5
     - A plain diode-stack clamp spans 0.7 V from 1 to 250 uA and moves 0.3 to 0.7 V
       over process and temperature: it either passes 3.6 V cold or leaks at 2.0 V hot.
     - high
     - A MOS-stack sense against a bias current, with gain, drives a wide NMOS shunt;
       a plain stack backs it up when the bias is dead.
     - clamp bench (``clamp_250ua``, ``clamp_leak_2v``); surplus bench
       (``surplus_store``). The first-cut PMOS-stack sense moved with the corners
       (3.72 V at 250 uA at ss_cold); the sense is now referenced to VREF (R17), 3.51
       to 3.52 V at 250 uA and 11 to 23 nA at 2.0 V.
   * - R6
     - At 150 mV GATE swings 6 to 9 V peak against the native device's 5.5 V rating.
     - high
     - A GATE limiter of back-to-back diode stacks in isolated wells, knee 4.5 to 5 V.
     - surplus bench (``surplus_gate_peak``): 3.78 to 4.58 V over the corners with
       the limiter's stacks in their own wells (doc/notes/limiter-wells.md).
   * - R7
     - The plan's own arithmetic: crossover 25 to 60 kHz, not 1 kHz; R_ota under
       30 Mohm; runs left out of the CI count.
     - low
     - Corrected in the plan.
     - none needed (arithmetic)
   * - R8
     - In use the unpowered SAR's output junctions clamp a fuse-driven pin to about
       0.6 V, so the fused code is lost and the fuse driver loads the rail.
     - high
     - Separate FUSE0..4 and SAR0..4 inputs reaching only gates in ``aloteg_trimsel``;
       VDDT up selects the SAR, otherwise the fuses; a weak pull-down holds VDDT low.
     - rail bench (code held on FUSE0..4, VDDT = 0); system bench (VDDT = 0, fuses low)
   * - R9
     - The rail bench picked the ideal code (half a step), while the SAR lands up to a
       step low plus the comparator's offset; a part at 1.9 % read would ship at 2.5 %.
     - high
     - Per sample, the code is found once with the SAR's rule and that sample's
       transistor comparator at 27 C, 2.5 V, 5 uA, then held at every condition.
     - rail bench (``rail_trimmed``)
   * - R10
     - Binary segments in the lower leg give steps from 0.3 % to 1.5 %, or only -4.5 %
       of span with steps under 0.8 %.
     - high
     - A string of 32 taps near VREF into the OTA's inverting input through a switch
       tree carrying no DC current: equal steps of about 0.5 %.
     - rail bench (``ladder_step``, ``ladder_span_low``, ``ladder_span_high``)
   * - R11
     - The clamp is a loop with crossover near 50 kHz and a sense pole at a few kHz:
       under 10 degrees, the store can ring.
     - medium
     - The clamp compensated so that the store is its dominant pole.
     - clamp bench (``clamp_phase_margin`` at 1, 50 and 250 uA)
   * - R12
     - D1's p-well to deep n-well junction is a vertical PNP to the substrate;
       ngspice delivers its current to the store and the harvest figure counts it.
     - high
     - The well current is subtracted from ``i_store_ua`` and printed as a share. With
       D1 a PMOS in a switched n-well, the share counted is D1's p+ to n-well current.
     - harvest bench (``d1_well_share``, ``harvest_50mv``, ``harvest_40mv``)
   * - R13
     - A SAR searching the pin code starts at n = 0 (MSB inverted) and tops out two
       codes below a part with no mismatch.
     - high
     - The SAR searches the tap index n and drives the pin format (trim[4] = NOT n[4]).
     - trim bench (``trim``)
   * - R14
     - The tap's pole counts only the tree, not the string's 1.3 Mohm, and collapses
       below a 2.0 V store while EN is still high.
     - medium
     - The pole criterion counts tree plus string down to EN's fall.
     - stablow bench (``phase_margin_low_store``, ss_cold)
   * - R15
     - A 2.0 V store sits inside EN's hysteresis: an operating point may come up with
       EN low and a dead rail, and a failed measure reads a false figure.
     - high
     - Every 2.0 V bench brings the store down from above EN's rise and fails with EN
       low or VOUT outside 8 %; EN's fall is held below 1.95 V.
     - stab, loadstep, rail benches; ``en_fall``
   * - R16
     - The trim bench ran at 27 C, 2.5 V and 1.8 V everywhere, so the corner's VDDT,
       temperature and store were never tried.
     - medium
     - The trim bench takes the corner's temperature, store and ``vtest``.
     - trim bench at every corner (``trim``)
   * - R17
     - The clamp's knee is three PMOS Vsg plus the shunt's Vgs: 2.08 V at 1 uA at ff_hot,
       3.71 V at 250 uA at ss_cold, so the store never reaches 3.3 V when fast and hot.
     - high
     - A third of the store (three identical PMOS diodes in own wells) is compared with
       VREF, and a translinear cube makes the shunt current exponential in the store:
       knee 3.24 to 3.26 V over the corners. A PMOS stack stays as the backstop.
     - clamp bench at every corner (``clamp_knee``, ``clamp_250ua``, ``clamp_leak_2v``,
       ``clamp_phase_margin``)
   * - R18
     - EN fell at 1.55 V at ff_hot, where the tap tree's switches have 0.55 V of drive,
       and the low-store stability row looked at ss_cold only.
     - medium
     - The detector trips at one PMOS Vsg plus a PTAT I R (its core and comparison drawn
       at L 20, so that EN's fall holds under mismatch); EN's fall is held between 1.8
       and 1.95 V, and the low-store bench runs at every corner, 40 mV above that
       corner's own fall. RD was lengthened by 3 % so that the fall also holds at the
       crossings of the ranges (1.81 V with fast devices, hot and high poly).
     - ``en_fall`` (min and max), ``phase_margin_low_store`` at every corner;
       ``make crossings`` (doc/crossings.md)
   * - R19
     - The stab bench's fixed nodeset came up with EN low at ss_cold and a 2.0 V store,
       so the locked phase-margin row had no figure there.
     - medium
     - One shared descent (``benches/instore.spice`` and ``benches/instore.ngs``) starts
       the regulator from rest and brings the store down from 3.3 V, slowly for its last
       0.5 V; stab and stablow take their operating points from its end state, and rail,
       ladder, loadstep and idle run the same descent in their own transients.
     - ``phase_margin`` at ss_cold, 2.0 V
   * - R20
     - At EN's rise the pass device dumped the store into the 47 nF output in three
       bursts; VOUT reached 1.290 V and was still 4.7 % high 10 ms later, since only the
       string's 150 nA pulls it down.
     - high
     - 20 kohm of string segments degenerate the pass device's source, so a burst draws
       about 36 uA and EN follows the store down; VOUT peaks at 1.2075 V at tt.
     - ``coldstart_vout_peak`` (1.23 V) and ``coldstart_settle`` (2 % 5 ms after VOUT
       first passes 1.14 V) at tt; ``make coldstarts`` at ss_cold and ff_hot
       (doc/coldstart-corners.md)
   * - R21
     - CI took 39 to 44 minutes; the store0 = 3.0 V runs simulated the full 21 ms.
     - medium
     - The system bench stops 5 ms after VOUT first passes 1.14 V; each bench's CPU time
       is listed in doc/ci-time.md.
     - the full CI run's wall time
   * - R22
     - D2's bias and the clamp's leakage drain the store outside every figure.
     - medium
     - The idle bench also simulates the whole macro with the TEG at 0 V and prints its
       store current at 2.0 and 3.3 V.
     - ``standing_store`` (tt, 2.0 V); ``standing_store_all`` printed at every corner
   * - R23
     - The absent tester and the unprogrammed fuses were written three ways.
     - low
     - One board subcircuit, ``board_use``, in ``benches/board.spice``.
     - every bench in the use condition instances it
   * - R24
     - Seven benches copied the regulator's wiring.
     - medium
     - ``cells/aloteg_reg.spice`` holds it once; ``cells/aloteg.spice`` and every
       regulator bench instance it.
     - the benches name ``aloteg_reg`` and hold no copy of its instances
   * - R25
     - A clamp referenced to VOUT sinks the whole harvest while VOUT is 0, so EN never
       rises.
     - high
     - The clamp compares the store with VREF and never looks at VOUT; while VREF is 0 a
       device gated by VREF cuts its pair off and only the backstop can conduct.
     - ``clamp_ramp``: the store ramps from 0 to 2.1 V with VOUT at 0, VREF at 0 and 1.0 V
   * - R26
     - The start-up repair and the drawn LDO were planned in parallel on one cell.
     - high
     - The start-up limit was settled on the system bench before the LDO was drawn, and
       is drawn with it.
     - LVS of the drawn LDO; the system bench
   * - R27
     - Faults planted in the drawn LDO's schematic move nothing once its layout is
       simulated; swapped fingers keep LVS matched.
     - high
     - The circuit fault is in the trim select (a schematic); the layout fault changes
       connectivity in the layout script and is aimed at LVS; every probed inner net is
       labelled.
     - ``trimsel_msb_uninverted`` (``ladder_step``); the layout fault in
       ``signoff/aloteg_ldo.toml``
   * - R28
     - Runs start in row order, so the cold start waited behind about 70 CPU minutes.
     - medium
     - The rail runs simulate only the mid and trimmed codes, as operating points from
       the shared descent; the 32-code sweep is the ladder bench's; the two configurations
       run side by side.
     - the full CI run's wall time (doc/ci-time.md)
   * - R29
     - The LDO's own row ran at tt alone.
     - medium
     - The locked row lists tt, ss_cold and ff_hot.
     - ``ldo_untrimmed`` in ``signoff/aloteg_ldo.toml``
   * - R30
     - The clamp's knee spreads 38 to 39 mV (one sigma) over mismatch; 3 of 30 samples
       fall below 3.2 V at each corner.
     - high
     - The pair, the cube's units and mirrors, and the shunt's mirror diode drawn larger;
       excess sink, cube reference and pair ratio re-set for the knee's mean
       (doc/notes/clamp-over-mismatch.md). Then drawn (``layout/aloteg_clamp.tcl``); the
       macro's rows run its schematic (CI time). On the drawn clamp the wiring cost the
       loop 12 deg at 1 uA and coupled the store's ramp into the shunt's mirror; the excess
       sink halved (M2 re-set for the knee) and a dead-bias divider on SN bring both back
       within their rows extracted (doc/notes/clamp-and-bias-layout.md).
     - ``clamp_knee``, ``clamp_250ua`` over 10 samples and their 3sigma twins, every
       corner; ``clamp_knee_extracted``, ``clamp_phase_margin_extracted`` and
       ``clamp_ramp_extracted`` in ``signoff/aloteg_clamp.toml``
   * - R31
     - EN's fall spreads 33 to 34 mV over mismatch, 1.785 to 1.958 V against 1.8 to
       1.95 V.
     - high
     - Not fixed. Three attempts with larger stacked devices met the rows on the 10 ms
       ramp but moved the static fall above 2.0 V through the detector's delay; the
       signed-off detector stays (doc/notes/en-over-mismatch.md). Listed in pending.
       The bias is drawn (``layout/aloteg_bias.tcl``); its wiring lowers the fall on the
       ramp by about 28 mV (doc/notes/clamp-and-bias-layout.md).
     - ``en_rise``, ``en_fall`` over 10 samples and their 3sigma twins, every corner;
       ``en_fall_extracted`` in ``signoff/aloteg_bias.toml``
   * - R32
     - With VREF at 0 only the backstop holds the store, and no bench started VREF late.
     - high
     - The datasheet requires VREF from a supply that is up before the rail, valid from a
       1.6 V store. The surplus bench takes VREF at 0 (``vref``); the free store at
       150 mV then settles well below 5.0 V, held by the clamp's cube.
       With REFSEL at VSTORE the macro takes its own reference (``aloteg_ref`` through
       ``aloteg_refsel``), so it starts a discharged chip with the VREF pin open.
     - ``backstop_store``, every corner; ``system_selfref``, ``system_selfref_peak``,
       ``system_selfref_error`` (the cold start at 50 mV with the VREF pin open, tt)
   * - R33
     - The board's ideal current sink drives VOUT to -0.65 V before the LDO opens, and a
       cold start loaded from t = 0 never reaches the rail.
     - medium
     - The board's load draws its current only above about 0.1 V (a tanh of VOUT over
       50 mV), like a MOS sink, and reads the same as before at the rail.
     - ``coldstart_loaded`` (10 uA from t = 0, tt)
   * - R34
     - The trim comparator's offset had no row.
     - medium
     - An offset bench ramps INP up and down about VTEST near 1.2 V at the corner's VDDT
       and takes the mean of the two trips. The comparator is drawn (cross-quad pair).
     - ``trimcmp_offset`` (3sigma over 10 samples, every corner); its twin on the
       extracted comparator alone in ``signoff/aloteg_trimcmp.toml``
   * - R35
     - The plan's harvest facts were out of date (f, surplus current).
     - low
     - The datasheet gives the measured values.
     - harvest and surplus benches
   * - R36
     - In self-referenced mode the clamp's knee moves three times VREFI's error, and no
       clamp row ran with REFSEL at VSTORE.
     - high
     - The five trim bits act on VREFI in that mode (the ladder on its mid code), so the
       tester's search trims the reference that the clamp shares. The clamp's bench with
       REFSEL at VSTORE trims each sample's VREFI at 27 C as the tester would and then
       runs at the corner: the knee and the 250 uA voltage hold at 3 sigma at every corner.
     - ``clamp_knee_3sigma_selfref``, ``clamp_250ua_3sigma_selfref``,
       ``clamp_ramp_selfref``; ``vrefi_untrimmed`` (3sigma, missed: about 1.7% sigma)
   * - R37
     - The self-referenced trimmed rail had no room in its 2%.
     - high
     - The reference trims on its PTAT share; its drift after trim reaches 1.4% at the outer
       corners over mismatch, and the trimmed self-referenced rail misses 2% in a few
       samples (pending, with figures). A trim of the CTAT share is the next step.
     - ``vrefi_trimmed``, ``vrefi_drift``, ``vrefi_line``, ``rail_selfref_untrimmed``,
       ``rail_selfref_trimmed``
   * - R38
     - PGOOD's trip taken from fb carries the LDO's offset.
     - high
     - Confirmed by the rows: the trip itself holds 0.2% sigma, but the LDO's offset was
       about 10 mV sigma at fb, almost all the 4/0.7 PMOS mirror's. The mirror is now
       64/0.7 (drawn, LVS clean); one sigma is now about 0.39% and the 3 sigma spans leave
       the windows by 0.1 to 0.4% at tt and ss_cold (doc/notes/pgood-first-cut.md). Power
       good also holds through EN's short
       drops near its fall, which the cold start showed.
     - ``pgood_rise``, ``pgood_fall``, ``pgood_rise_selfref``, ``pgood_fall_selfref``
       (3sigma, missed, pending); ``pgood_low``, ``pgood_current``, ``pgood_delay``
   * - R39
     - A reference that stops in a brown-out need never restart.
     - high
     - The reference's kick is edge-driven, as the bias's, and REFOK comes from a timer
       that the kick resets, so every rise after a dip restarts both; in the
       self-referenced mode the LDO's enable waits for REFOK. After ramps of 2 ms or less
       REFOK can come before VREFI has settled, and VREFI moves about 5% with a store
       rising at 0.5 V/ms (pending, ``refok_fast_ramp``); the dips and the static zero-state
       start are not benched (pending, ``vrefi_start_cases``).
     - ``vrefi_startup`` (store ramps of 10 us and 100 ms), ``system_selfref``
   * - R40
     - The mismatch targets ignored the spread of the corners' means.
     - medium
     - The 3sigma twins run at every corner, so each corner's own mean counts.
     - the 3sigma twins above
   * - R41
     - Smaller findings: a 100 ms store ramp for the bias's start-up, among others that
       belong to the self-referenced mode.
     - low
     - The start-up bench runs a 100 ms ramp. REFSEL's keeper (``aloteg_refsel``) is
       gated by REFSEL's own inverter, so it is off while the pin is strapped high and the
       strap carries no DC current by construction (not printed by a bench). The clamp's
       rows and the standing current also run with REFSEL at VSTORE.
     - ``bias_startup_slow``; ``clamp_ramp_selfref``, ``standing_store_selfref``
   * - 40 mV start
     - From rest at ss_rclow the trim select's shifters floated while VOUT and VDDT were
       down, drew 9 uA, and the rail never rose.
     - high
     - A keeper on each shifter's low side, gated by the high side.
     - ``start_40mv_rest``
   * - Datasheet
     - The standing current omitted PGOOD's load; the reference's trim step was the design
       estimate, 0.5%.
     - low
     - PGOOD unloaded named, with a load's VOUT over R; the step from the ref bench's run.
     - ``standing_store``, ``vrefi_trimmed``

Start-up of the bias was checked once by hand: in a scratch copy with the start-up device
(MK) removed, the start-up bench printed ``iref_err_pct = 99.977`` at vdd 2.0 V and tramp
10 us (tt), so a bias that never starts fails the ``bias_startup`` row. At the other three
points of that row the core still started in ngspice through parasitic coupling. No switch
for this check is in the product.
