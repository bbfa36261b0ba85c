Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases was worked through
the plan later. Each finding below names the failing case, its severity, the fix, and the test
or run that covers it now. Runs are schematic runs of ``signoff run signoff/vco.toml`` unless
the row says otherwise.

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
     - ``bands`` at ss_cold: 1026 mV of least amplitude. Its ``tail_margin_mv`` is -155 mV at
       the cycle's lowest point, which misses the plan's 50 mV (see ``doc/failures.md``).
   * - DR-2
     - 1.6 mA of tail gives about 0.5 V at band 111, Vtune 1.0 V, slow, 85 C, where Rp falls to
       about 250 ohm.
     - serious
     - The tail is now 3.0 mA (the planned 2.2 mA gave a factor of 1.96 there) and the pairs
       are sized for a factor above 3 at that point.
     - ``factor`` at every corner (least 3.61, ss_hot); ``bands`` at ss_hot (875 mV).
   * - DR-3
     - One inversion-mode C-V step peaks above 350 MHz/V in band 000 when the swing is below
       about 0.6 V.
     - serious
     - Two varactor sections with their gates at ``vss`` and at ``vgb``.
     - ``kvco`` at every corner (341 MHz/V at ss_hot, 329 MHz/V at ss_cold).
   * - DR-4
     - A gate-switched tail mirror takes 28 to 54 ns to charge from 50 uA.
     - serious
     - ``en`` opens a switch in each tail's source; ``nbias`` stays charged.
     - ``startup`` prints ``tail_settle_ns`` beside ``t90_ns``. At ss_hot the tail reaches 90%
       of its running current after about 19 ns, later than t90 (16 ns), because the NMOS
       gates first recover from the enable step.
   * - DR-5
     - An oscillator that never starts reads t90 near 0 and a stale frequency.
     - serious
     - Every frequency point needs 20 crossings and 400 mV; t90 needs a final amplitude of
       500 mV. A point that misses prints the failing value. The reducer exits non-zero only
       when its input is missing or garbled, because signoff voids a run that exits non-zero,
       and a voided run records no failing figure.
     - ``tests/test_measure.py``; the fault ``uncrossed_nmos_coupling`` (both coupling
       capacitors on ``tankn``) must fail ``kvco``.
   * - DR-6
     - An ``.ic`` kick across the coil starts it with about 212 uA, ten times the specified
       1 mV.
     - serious
     - A differential current pulse at the enable edge, with zero coil current before it.
     - ``startup`` prints ``kick_mv`` (0.99 mV at ss_hot, 1.08 mV at ss_cold).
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
       the tank) and are measured after 5 ns; a point takes 6 to 10 s. The kick replaces the
       planned ``.ic``, which across the coil would set a DC coil current instead.
     - ``.ci/run`` prints its wall time and each bench's CPU time; the README records them.
   * - DR-9
     - The enable edge and the running swing pull AC-coupled gates below ground; with the
       n-well at ``vdd`` a varactor sees about 1.8 V at ff, 1.32 V, -40 C, Vtune 1.0 V.
     - serious
     - The varactor well is tied to ``vtune``; bank plates sit at VDD - Vth when off.
     - ``stress`` at every corner, through the enable edge at Vtune 1.0 V (1.61 V at ff_cold,
       an on bank switch during the enable step).
   * - L-1
     - The varactors pump charge into ``vtune`` at 2f.
     - lesser
     - 2.4 pF of cap_cmim on ``vtune`` inside the core.
     - Every bench feeds ``vtune`` through 1 kohm.
   * - L-2
     - With one supply the ``supply`` bench would count the divider.
     - lesser
     - The divider has its own pin ``vdd_div``.
     - ``supply`` measures the current of ``vdd`` alone (4.30 mA, tt).
   * - L-3
     - The model's frequency without the coil-loss term is 0.5 % off.
     - lesser
     - The model carries the loss term and a simulated amplitude.
     - Not run: the model is not built yet.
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
     - Not built: the core is not drawn yet. Listed in ``signoff/pending``.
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
     - ``whole`` at every corner (1.9996 worst, ss_hot).
