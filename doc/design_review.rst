Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases was worked through
the plan later. Each finding below names the failing case, its severity, the fix, and the test
or run that covers it now. Figures come from the CI run that made the README's table, where
``signoff run signoff/vco.toml`` judges every row on ``vco_core`` on the extracted core and the
rest on the schematics, unless the row names another run. RV-1 to RV-8 come from the review of
the first cut, when every row was still judged on the schematic; RV-9 to RV-15 from the review
of the drawn core; RV-16 from the review of the repaired core.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A directly coupled complementary stack leaves the tail about 0.15 V below ground at
       slow, 1.08 V, -40 C, so the core collapses.
     - serious
     - The NMOS pair's gates are driven through cap_cmim from the opposite tank node and
       biased from the ``vbn`` replica through rppd.
     - ``bands`` at ss_cold: 993 mV of least amplitude, extracted. The tail leaves
       saturation near the cycle's lowest point, which misses the plan's 50 mV margin above
       Vdsat (see ``doc/failures.md``); ``bands`` prints the least tail Vds, 31 mV at
       ss_cold.
   * - DR-2
     - 1.6 mA of tail gives about 0.5 V at band 111, Vtune 1.0 V, slow, 85 C, where Rp falls to
       about 250 ohm.
     - serious
     - The tail is now 3.0 mA (the planned 2.2 mA gave a factor of 1.96 there) and the pairs
       are sized for a factor above 3 at that point.
     - ``factor`` at every corner (least 3.16, ss_hot, extracted); ``bands`` at ss_hot
       (821 mV).
   * - DR-3
     - One inversion-mode C-V step peaks above 350 MHz/V in band 000 when the swing is below
       about 0.6 V.
     - serious
     - Two varactor sections with their gates at ``vgb`` and at ``vgh``, their steps staggered.
     - ``kvco`` at every corner (296 MHz/V worst, ss_cold, extracted; see RV-3).
   * - DR-4
     - A gate-switched tail mirror takes 28 to 54 ns to charge from 50 uA.
     - serious
     - ``en`` opens a switch in each tail's source; ``nbias`` stays charged.
     - ``startup`` prints ``tail_settle_ns`` beside ``t90_ns``; since the core is drawn,
       ``tail_settle_ns`` is read from the ``vdd`` current, of which the tail is about two
       thirds. In every sample of the CI run of b2e4019 the tail reached 90% of its running
       current 0.9 to 1.4 ns before the tank reached t90 (ss_hot: ``tail_settle_ns`` 8.2 to
       9.5, ``t90_ns`` 9.3 to 10.8; ss_cold: 6.9 to 7.7 and 8.0 to 8.8), so t90 times the
       tank's growth and not the tail's settling.
   * - DR-5
     - An oscillator that never starts reads t90 near 0 and a stale frequency.
     - serious
     - Every frequency point needs 20 crossings and 400 mV; t90 needs a final amplitude of
       500 mV. A point that misses prints the failing value. The reducer exits non-zero only
       when its input is missing or garbled, because signoff voids a run that exits non-zero,
       and a voided run records no failing figure.
     - ``tests/test_measure.py``; the fault ``swapped_core_bias`` (``vbn`` and ``vgb`` swapped
       on the core instance) must fail ``startup_factor``, and ``bank_on_wrong_bit`` (a band[1]
       unit's gate wired to band2 in the layout script) must fail LVS.
   * - DR-6
     - An ``.ic`` kick across the coil starts it with about 212 uA, ten times the specified
       1 mV.
     - serious
     - A differential current pulse at the enable edge, with zero coil current before it.
     - ``factor`` rings the start-up kick on the tank with the tails off at every corner and
       prints ``kick_mv``; ``tests/test_benches.py`` holds its charges equal to ``startup``'s.
   * - DR-7
     - The planned diameters gave 2.84 nH, not 3 nH.
     - serious
     - The coil script derives L from the geometry; the tank follows it.
     - ``tests/test_coil.py`` (published spiral within 1 %, design coil within 1 % of 3.0 nH);
       ``bands`` at ff_cold.
   * - DR-8
     - About 320 transients at 30 s each overrun the CI time aim.
     - serious
     - Frequency points start from a differential charge kick of 0.8 pC (about 0.6 V across
       the tank), which replaces the planned ``.ic``: across the coil an ``.ic`` would set a
       DC coil current. Since the core is drawn a point takes 20 to 30 s of CPU and is read
       from 25 to 37 ns, where the slow corners have settled to 0.08% (RV-4), so the time
       comes from elsewhere: ``startup`` rings its kick once a corner in ``factor`` rather
       than in each of its 40 mismatch samples, and runs 35 ns. Against the plan, one planted
       fault reruns ``model`` at every corner, since the specification asks for a circuit
       fault that moves a figure of the model; it is the bank fault, which the model's binary
       weights cannot follow.
     - ``.ci/run`` prints its wall time and each bench's CPU time; the README records them.
       The run of b2e4019 took 2575 s, over the aim, 5620 s of its CPU in the 32 runs of
       ``kvco_falls`` (Design failures).
   * - DR-9
     - The enable edge and the running swing pull AC-coupled gates below ground; with the
       n-well at ``vdd`` a varactor sees about 1.8 V at ff, 1.32 V, -40 C, Vtune 1.0 V.
     - serious
     - Section 0's varactor wells are tied to ``vtune``; section 1's sit on ``vdd`` with its
       gates near 0.44 V, so that gate to well stays within 1.65 V; bank plates sit at
       VDD - Vth when off.
     - ``stress`` at every corner and at both supply ends, through the enable edge with Vtune
       at 0 and at VDD (1.578 V worst, ss_cold at 1.32 V, extracted; see RV-1 and RV-9).
   * - L-1
     - The varactors pump charge into ``vtune`` at 2f.
     - lesser
     - 2.4 pF of cap_cmim on ``vtune`` inside the core.
     - Every bench feeds ``vtune`` through 1 kohm.
   * - L-2
     - With one supply the ``supply`` bench would count the divider.
     - lesser
     - The divider has its own pin ``vdd_div``.
     - ``supply`` measures the current of ``vdd`` alone (4.69 mA, tt).
   * - L-3
     - The model's frequency without the coil-loss term is 0.5 % off.
     - lesser
     - The model carries the loss term and a simulated amplitude.
     - ``tests/test_model.py`` (the loss term against a known answer); the ``model`` bench at
       every corner (row ``model_agreement``).
   * - L-4
     - The varactor bias resistors modulate the tank on their own.
     - lesser
     - ``noise`` includes every rppd in ``.noise``.
     - ``noise`` at every corner. That rppd makes noise in ``.noise`` was checked once in a
       one-resistor run (6.91 nV/rtHz for 2.9 kohm, against 6.93 from 4kTR).
   * - L-5
     - A kick before the tail settles decays.
     - lesser
     - The kick comes with the enable edge, and the source switch turns the tail on at once.
     - ``startup`` (see DR-4 for the tail's settling).
   * - Case 1
     - The coil's 3 um turn spacing breaks the 5 um TopMetal2 wide-line spacing, and no drawn
       layout check would see a coil that is only a model.
     - serious
     - 5 um spacing; the width was then set to 10.4 um so that Q is 10 at 2.5 GHz, 27 C
       (224.6/142.2 um, 3.00 nH). The script refuses a spacing under the rule.
     - ``tests/test_coil.py`` (the planned 3 um coil is refused).
   * - Case 2
     - Rows written for the extracted core are judged on the schematic, so 150 fF of layout
       capacitance could hide a missed band edge.
     - serious
     - A second configuration of kind analog for the drawn ``vco_core``, with the same limits
       on its extracted netlist.
     - The core is drawn (``layout/vco_core.tcl``) and every row on ``vco_core`` in
       ``signoff/vco.toml`` is judged on its extracted netlist; ``signoff/vco_core.toml`` (kind
       analog) holds DRC, LVS and ``core_startup_factor`` on the core alone
       (3.17 least, ss_hot).
   * - Case 3
     - A varactor gate pulled below ground at ff_cold, Vtune 1.0 V, exceeds 1.65 V to its
       well.
     - serious
     - The varactor well is tied to ``vtune``, so gate to well is gate to channel.
     - ``stress`` (the project's row ``gate_stress``, at most 1.65 V at every corner).
   * - Case 4
     - ``whole`` at the centre band alone never tests the divider at the top of the band.
     - serious
     - ``whole`` also runs band 000 at Vtune 0.2 V and band 111 at 1.0 V at every corner, and
       ``div_ratio`` is the ratio furthest from 2.
     - ``whole`` at every corner (1.99998 worst, tt); ``divider`` runs 10 mismatch samples
       at ss_hot (row ``divider_mismatch``).
   * - RV-1
     - At ss, 1.32 V, -40 C, band 111, an on bank switch saw 1.700 V gate to source at the
       enable step: its plates were held at ``vss`` only through 99 kohm. CI ran no slow
       corner at 1.32 V.
     - serious
     - Each plate has a small clamp to ``vss`` gated by the bit. ``gate_stress`` runs at 1.08
       and 1.32 V at every corner.
     - ``stress`` in CI (1.578 V worst, ss_cold at 1.32 V, extracted); ``doc/crossings.md``
       (17 further corners, all met; 1.588 V worst, ff with wcs passives, -40 C, 1.32 V).
   * - RV-2
     - ``.ci/run`` stopped at ``pip install`` under a distribution's ``python3`` (PEP 668).
     - lesser
     - ``.ci/run`` makes a virtual environment in a temporary folder outside the tree.
     - The clean-clone ``.ci/run`` that made the README's table, with an empty HOME and the
       distribution's ``python3`` first on PATH.
   * - RV-3
     - ``kvco`` read its slope while ``vgb`` was still pumped about 50 mV above its DC value,
       and after an enable edge band 000 peaked at 395 MHz/V at ss_hot.
     - serious
     - ``vgb`` comes from an always-on NMOS follower (0.13 to 0.15 V over the four corners:
       the chain's DC operating point in ``cv`` of runs/datasheet.toml, extracted core), and
       ``vbn`` from a replica four times stronger. ``kvco`` prints
       ``bias_shift_mv``, the largest
       period-averaged distance of ``vgb``, ``vbn``, ``nbias`` and ``vtune`` from their DC
       values in its window.
     - ``kvco`` at every corner: ``kvco`` 296 MHz/V worst (ss_cold); row
       ``kvco_bias_settled`` at most 5 mV (3.20 mV worst, ss_cold).
   * - RV-4
     - After enable the frequency moved 1.2% between 15 and 45 ns; after a band change the
       off plates needed about 20 ns.
     - lesser
     - The slow bias nodes of RV-3 and the plate clamps of RV-1; the frequency benches read
       from 25 to 37 ns.
     - ``make settle`` (``doc/settling.md``, extracted core): each bench's point within 0.1% of
       the same point after 150 ns at the four corners (0.069% worst, ss_cold), and the time
       from enable and from a band change until the frequency stays within 0.1% (17.7 ns
       from enable, ss_cold, band 100 at Vtune 0.6 V, and 41.9 ns from band 111 to 000,
       ss_hot, worst); see RV-13.
   * - RV-5
     - The start-up factor was taken at the resonance of the tank without the pairs (3.61
       printed, 3.51 at the on-state resonance, ss_hot).
     - lesser
     - Both conductances are evaluated where Im(Y) of the tank with the pairs on crosses zero.
     - ``tests/test_measure.py`` (a known-answer admittance whose two resonances differ);
       ``factor`` in CI (3.16 least, ss_hot, extracted).
   * - RV-6
     - ``vco_bias`` M6 and the buffer's MPO ran in triode at ss_cold (43.9 of 50 uA), and the
       documents gave 3.0 mA where the tail runs at 2.6 mA.
     - lesser
     - The PMOS mirrors and their diodes are eight times wider per unit of current; the
       README gives the tail's DC and running currents.
     - An operating point at ss_cold, schematic, design run (figures in ``doc/failures.md``);
       ``supply`` and ``buffer`` in CI.
   * - RV-7
     - The core is voltage-limited: doubling or halving ``ibias`` barely moves the amplitude.
     - lesser
     - None required by the specification.
     - ``make curves`` (bench ``ibias``, band 100 at Vtune 0.6 V, tt and ss_hot, extracted
       core): the amplitude and ``vdd`` current against ``ibias`` in the datasheet. At tt the
       current goes from 2.62 to 8.81 mA over 25 to 100 uA, while the amplitude rises from
       877 mV to 1071 mV at 50 uA and falls to 963 mV at 100 uA.
   * - RV-8
     - The leaf schematics are typed by a generator as grids of devices, so a ``.sch`` shows
       no circuit.
     - lesser
     - The eight leaves are drawn as circuits, each device with its sizing reason beside it;
       the generator is gone.
     - ``tests/test_leaves.py`` (pins, device names and models, a reason text beside every
       device, one label per internal net, symbol pin order). The new netlists were compared
       once with the generator's, line by line after sorting, and are equal; LVS of the drawn
       core passes in CI.
   * - RV-9
     - With the wells and channels on ``vtune`` and section 0's gates on ``vss``, the
       varactor gate-to-channel voltage reached 1.911 V at ss, 1.32 V, -40 C with Vtune at
       1.32 V, on every cycle; ``gate_stress`` ran only at Vtune 1.0 V.
     - serious
     - Section 0's gates on ``vgb`` and section 1's on ``vgh``, each from an NMOS follower;
       coupling MIMs of 18.6 um (section 0) and 22.9 um (section 1) against 32 fingers of
       5.4 um a side, so that a gate follows the tank by 0.5 to 0.8 rather than 0.75 to 0.9;
       the trim MIM removed and the bank MIM grown to 11.65 um to re-centre the bands (options
       tried in ``doc/failures.md``).
     - ``stress`` in CI with Vtune at 0 and at VDD, bands 000 and 111, at 1.08 and 1.32 V of
       every corner: 1.578 V worst at ss_cold, 1.32 V (``gate_stress``, extracted core). The
       bands in CI: band_low 2.229 GHz worst (ff_cold), band_high 2.765 GHz worst (ff_cold).
       ``make crossings`` (``doc/crossings.md``, extracted core): every row met at the 17
       crossings; the band edges keep 38.7 MHz (lowest, ss with bcs passives, 1.32 V, 85 C)
       and 64.4 MHz (highest, ff with wcs passives, 1.32 V, -40 C) from the band limits, against
       the aim of 30 MHz; ``stress`` at the nine crossings that CI's corners do not cover reads
       at most 1.588 V (ff with wcs passives, -40 C, 1.32 V).
   * - RV-10
     - The bias nodes' baseband noise frequency-modulated the tank, about -102 dBc/Hz at
       1 MHz at tt, 17 dB above the printed Leeson term, and the ``noise`` bench could not
       see it.
     - serious
     - Low-passes at the gates that drive ``vbn``, ``vgb`` and ``vgh`` (2.1 Mohm, 5.4 pF),
       and on ``ntail``, the tail mirror's gate (5.9 Mohm, 10.9 pF, bypassed while ``en`` is
       low and for 40 ns after it rises); the ``noise`` bench adds each bias input's
       ½(K·v_n/fm)² to the Leeson term as ``pn_total_dbc``; the model's jitter uses the total.
     - ``phase_noise_total`` (own row) in CI at the four corners: -112.3 dBc/Hz worst (ff_cold), the Leeson term -116.9 dBc/Hz worst (ss_hot); each term and
       df/d(``ibias``) in the datasheet. ``tests/test_measure.py``: K = 100 MHz/V with
       10 nV/√Hz at 1 MHz gives -123.0 dBc/Hz, two equal terms add 3.01 dB, a garbled or
       silent input fails.
   * - RV-11
     - The reducer joined the 19 drawn segments of each bank plate resistor into one rppd,
       whose model put half its body capacitance straight on the plate, and wrote parallel
       fingers as one device of ``ng`` fingers, whose model divides its outer fringe
       capacitance by ``ng``. The reduced core read about 4.4% above its own extraction.
     - serious
     - ``layout/merge.py`` keeps every resistor segment and writes parallel fingers as
       ``m=`` copies; its docstring says why the floating resistor bodies may be eliminated. The
       segments made CI too slow and a ladder of five to nine sections missed the admittance
       (``doc/failures.md``), so the plate resistor is now drawn in rhigh as three segments
       of 10 um (98 kohm at tt), with a sixth of the body capacitance, and the schematic
       draws the same three.
     - ``tests/test_admittance.py`` in CI: the reduced core's differential admittance at
       2.5 GHz within 0.1% of the raw extraction in bands 000 and 111 at tt, and the joined
       resistors and the multi-finger form each caught by it; LVS of the drawn core against
       the segmented schematic in CI (``signoff/vco_core.toml``).
   * - RV-13
     - The bias nodes dipped at enable and the frequency took 39 to 54 ns to settle to 0.1%.
     - lesser
     - Kick MIMs from the enable edge give ``vbn``, ``vgb`` and ``vgh`` the charge the step
       draws (``vgb``'s and ``vgh``'s, KG and KH, each 0.83 of its section's coupling MIM in
       area: 17 and 20.9 um against 18.6 and 22.9 um);
       ``ntail``'s filter resistor is bypassed for 40 ns after enable, and a dummy tail gate
       returns the tail's charge.
     - ``make settle`` (``doc/settling.md``, extracted core): from enable, band 100 at Vtune
       0.6 V, 14.5 ns at tt, 17.7 ns at ss_cold, 8.2 ns at ss_hot and 16.5 ns at ff_cold,
       within the aim of 20 ns; from band 111 to 000 up to 41.9 ns (ss_hot); every frequency
       bench's window within 0.069% of its point 150 ns on.
   * - RV-12
     - The model's agreement rests on two running frequencies of the judged core.
     - serious
     - ``c_run`` and the running bank unit come from a describing function of the whole chain
       with its coil, bank off and on, driven across the tank with the running waveform
       (fundamental, third and fifth harmonics) at the model's own frequency; C is the
       quadrature part of the fundamental current once the winding is taken out. The running
       points give only amplitude, harmonics and the gates' swing. The bench prints the
       stopped core's error, ``c_run`` and the describing function's C and G beside
       ``error_pct``.
     - Row ``model_agreement`` in CI: 0.20% at tt, 0.35% at ss_cold, 0.17% at ss_hot and
       0.46% at ff_cold, where the stopped core alone is 7.7, 5.7, 4.8 and 10.9% off;
       the fault ``bank_not_binary`` fails it with 3.2 to 4.0%. ``tests/test_model.py`` (the
       reduction on synthetic signals of known C and G, and the deck's drive lines on a known
       tank in ngspice). A sine drive missed at ss_hot (1.065%): ``doc/attempts/``.
   * - RV-14
     - Electromigration is not stated.
     - lesser
     - ``make em`` writes the datasheet's electromigration table (79 wires and via arrays on
       the tail, supply and tank paths), DC and RMS each held to the process specification's
       limits. The seven that missed on RMS were widened: the crossover Via3 arrays over the
       track height, 2 um Metal4 bridges, 1.5 um NMOS gate tracks, a 4 um PMOS ``vdd`` rail
       and link.
     - ``make em`` (``signoff sim runs/em.toml em`` at ff_cold and at ff, 1.32 V, 85 C, bands
       000 and 111, extracted core with ammeters): every wire within its limit, least 90%
       (RMS, NMOS gate track), 78% on DC (``vss`` link); ``tests/test_em.py``; the drawn core
       still passes DRC and LVS in ``signoff run signoff/vco_core.toml``.
   * - RV-15
     - A newcomer's set-up and a few document claims: ``make test`` stopped at a missing
       pytest; the README named neither the tools nor the packages; DR-4's order of the tail's
       settling and t90, the layout picture, the tail headroom sentence, the C-V step
       comment, the ``vgb`` range and the crossings record each claimed more than their runs.
     - lesser
     - ``requirements.txt`` pins the Python packages; ``make`` sets them up in ``build/venv``
       and ``.ci/run`` makes the same environment from the same file; the README lists the
       tools and what each target needs and takes. DR-4 now gives the order that the samples
       show; ``make picture`` redraws the picture from the current layout, and the datasheet
       names it; the README's headroom sentence says that it holds at the DC point only; the
       core's netlist no longer gives a step spacing; ``supply`` prints each bias line's DC
       level, which the ``vgb`` range names; ``make crossings`` rewrote its record, whose
       header matches its table and whose ``stress`` runs are one a corner.
     - A clean clone with an empty HOME, no Python package installed and a plain ``PATH``:
       ``make test`` set up, built and passed 349 tests in 22 s (d349203); on an earlier
       clone (d1030b5) ``make whole`` after it met main_typical (2.4418 GHz at tt). ``make
       picture`` left the committed PNG unchanged then, and redrew it after the wires of
       RV-14 were widened.
       ``cv`` of runs/datasheet.toml at the four corners, the chain's DC point: ``vgb`` 128 to
       145 mV. ``.ci/run``
       itself.
   * - RV-16
     - Frequency rose from Vtune 0.2 to 0.3 V: both sections' gates sat above their wells.
     - serious
     - Section 1 inversion-mode, wells on ``vdd``; section 0's gates near 0.14 V.
     - ``kvco_falls``, every band, CI: -27.5 MHz/V worst (ss_cold, band 111).
   * - Datasheet
     - Six statements misled a PLL designer: divider supply, power-up order, holding a band,
       pushing, settling from enable, band overlap.
     - lesser
     - Each stated or narrowed in the datasheet.
     - ``pushing`` and ``settling`` rerun at the cases (design runs).
