Design review
=============

The plan was reviewed before design by working concrete cases through it (DR1 to DR7), and a second review of the plan added two more cases (SR1 and SR2). Each case below names the failing case, its severity, the fix that went into the design and the bench, row or test that covers it. Statuses are from the ``signoff run signoff/chanfilter.toml`` of this revision, on the schematic at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - Equal-swing scaling puts the noise over 110 nV/rtHz at ff_hot at the 5 MHz codes
     - high
     - Node 2 alone scaled down by 1.198, op-amp input pair at 800 uA
     - noise row at every corner, ``noise.opamp_share_pct``
     - met, 92.2 nV/rtHz at ff_hot with an op-amp share of 28%; the op-amp budget of 3.5 nV/rtHz is missed (4.10) and pending; the crossing run is not built
   * - DR2
     - The code map is not monotonic, so bisection alone stops on a poor code
     - high
     - Search bisects, then scans eight codes each side and keeps the least error; every measure is checked
     - cutoff_5mhz and cutoff_10mhz rows, the code map of ``make typ``, ``tests/test_measures.py`` (a bump and a dip in the map, where the scan beats the bisection)
     - met, 0.70% and 0.40% worst over the four corners; the code map of ``make typ`` at tt covers codes 0 to 255 and falls by up to 1.25% at multiples of four from code 96 up, where bits 0 and 1 turn off, and its largest step from 45 to 180 is 3.3%; the model's two-port test is not built
   * - DR3
     - Passband gain at 1 MHz falls under -1.0 dB with 50 dB of op-amp gain
     - high
     - Input ladder scaled by 0.918 to make up the source and the finite-gain loss; A0 budget of 60 dB into 0.8 kOhm a side
     - passband row at every corner, tone_typ, opamp_dc_gain row
     - passband met (-0.62 dB worst), tone met (-0.39 dB); A0 budget missed at 43.3 dB and pending
   * - DR4
     - Outputs clamped to vcm blind the output CMFB and drag vcm at wake-up
     - high
     - Outputs and summing nodes shorted P to N, 1 MOhm ties to vcm, both released by ready; vcm drives gates only
     - wakeup row and the project's wakeup_vcm and wakeup_ocm rows at every corner
     - met, 1.83 us worst, vcm moves at most 6.1 mV, output common mode within 23 mV
   * - DR5
     - A pfet feedforward pair has no headroom at ss_cold
     - high
     - nfet_01v8_lvt feedforward pair as the load of a pfet second stage
     - opamp_ugf, opamp_pm and cmfb_pm rows at ss_cold
     - met, 239 MHz, 68 deg and 59 deg at ss_cold; the crossing run is not built
   * - DR6
     - The UGF budget has no margin at ss_cold and misses at the slow hot crossing
     - medium
     - UGF budget of 200 MHz at tt and 150 MHz at every corner, bias from the constant-gm block in the bench
     - opamp_ugf row at every corner
     - met on the schematic (239 to 464 MHz); extraction and the crossing run are not built
   * - DR7
     - Start-up injector and a 400 kOhm divider break the power-down budget
     - high
     - Injector behind a device that en turns off, ready held low by enb, divider of 1.2 MOhm
     - pd_current row at ff_hot, bias_start row at every corner
     - met, 2.74 uA and 0.052 us
   * - SR1
     - The wake-up row passes on a filter that never wakes, since its final value is the end of the same run
     - high
     - Final value is 100 mV times the DC gain of an AC run at the same corner and code; the deck fails when the output is not within 1% at the end; limits on vcm_dev_mv and the output common mode
     - wakeup, wakeup_vcm and wakeup_ocm rows at every corner; ``tests/test_measures.py`` (settling to a wrong final value fails)
     - fixed and met
   * - SR2
     - An op-amp can meet its UGF yet have little in-band gain under the ladder load
     - high
     - Loaded gain budgets of 30 at 5 MHz and 15 at 10 MHz into 0.8 kOhm a side and 2 pF differential
     - the project's opamp_gain_5mhz and opamp_gain_10mhz rows at every corner
     - met, 74 and 41 worst at ss_cold; the model's GBW from this run is not built
   * - R2
     - Code 0 lands no ladder leg on any summing node, so the summing nodes have no DC path and the op-amps latch after a code register resets
     - high
     - The terminating leg of every ladder lands on the summing node, so code D passes (D + 1) / 256 and every code has a DC path
     - the project's code0_ocm row at every corner (output common mode within 50 mV of vcm after wake-up at code 0), ``tests/test_measures.py`` (a given code 0 and the map over codes 0 to 255)
     - met, 21.6 mV worst over the four corners and 48.1 mV at the crossing ff_hot_low_vdd; 470 mV at tt before the fix

Checks made outside signoff
---------------------------

Kind ``models`` does not check that every corner of the lock runs, that the blocks are transistors, or that a figure comes from a simulation, so these were checked here.

- Every row has a value at each of its corners in ``build/signoff/chanfilter/spec/values.csv`` of the run, read row by row.
- ``tests/test_netlists.py`` holds every block to the kit's MOSFETs, res_high_po and cap_mim_m3_1 and the project's own subcircuits, with junction areas on every MOSFET and no ``m=``. The only other elements are the estimated wire loads of the top level.
- Every figure is printed by its deck from a measure of its own simulation, read deck by deck. The op-amp supply current of ``opamp_ac`` is an average over a transient after an enable edge.
