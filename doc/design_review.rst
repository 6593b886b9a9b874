Design review
=============

The plan was reviewed before design by working concrete cases through it (DR1 to DR7), and a second review of the plan added two more cases (SR1 and SR2). Each case below names the failing case, its severity, the fix that went into the design and the bench, row or test that covers it. Statuses are from the ``signoff run signoff/chanfilter.toml`` of this revision at its four corners, with the op-amp core extracted.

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
     - met, 89.5 nV/rtHz at ff_hot with the extracted op-amp; the op-amp budget of 3.5 nV/rtHz is missed (3.99 at ff_hot) and pending; 90.7 nV/rtHz at the crossing ff, 1.62 V, 125 C
   * - DR2
     - The code map is not monotonic, so bisection alone stops on a poor code
     - high
     - Search bisects, then scans eight codes each side and keeps the least error; every measure is checked
     - cutoff_5mhz and cutoff_10mhz rows, the code map of ``make typ``, ``tests/test_measures.py`` (a bump and a dip in the map, where the scan beats the bisection)
     - met, 0.71% and 0.32% worst over the four corners; the code map of ``make typ`` at tt covers codes 0 to 255; on the schematic of the first op-amp it fell by up to 1.25% at multiples of four from code 96 up, where bits 0 and 1 turn off, and its largest step from 45 to 180 was 3.3%, and it has not been rerun on transistors with the folded op-amp; the model's code map at tt moves by 3.1% from 46 to 47 and 0.23% from 223 to 224, and the ladder two-port is tested against hand reductions (``tests/test_model.py``)
   * - DR3
     - Passband gain at 1 MHz falls under -1.0 dB with 50 dB of op-amp gain
     - high
     - Input ladder scaled by 0.918 to make up the source and the finite-gain loss; A0 budget of 60 dB into 0.8 kOhm a side
     - passband row at every corner, tone_typ, opamp_dc_gain row
     - passband met (-0.19 dB worst), tone met (-0.063 dB); A0 budget missed at 54.9 dB and pending
   * - DR4
     - Outputs clamped to vcm blind the output CMFB and drag vcm at wake-up
     - high
     - Outputs and summing nodes shorted P to N, 1 MOhm ties to vcm, both released by ready; vcm drives gates only
     - wakeup row and the project's wakeup_vcm and wakeup_ocm rows at every corner
     - met, 1.57 us worst, vcm moves at most 8.5 mV, output common mode within 20.4 mV
   * - DR5
     - A pfet feedforward pair has no headroom at ss_cold
     - high
     - nfet_01v8_lvt feedforward pair as the load of a pfet second stage
     - opamp_ugf, opamp_pm and cmfb_pm rows at ss_cold
     - met, 208 MHz and 63.7 deg at ss_cold with the extracted op-amp, phase margin 67.4 deg worst (ss_cold_low); met at the four crossings
   * - DR6
     - The UGF budget has no margin at ss_cold and misses at the slow hot crossing
     - medium
     - UGF budget of 200 MHz at tt and 150 MHz at every corner, bias from the constant-gm block in the bench
     - opamp_ugf row at every corner
     - met with the extracted op-amp (208 MHz worst), and 218.9 MHz at the slowest crossing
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
     - met, 73.5 and 36.6 worst at ss_cold; the model bench fits its own in-band GBW from two loads (M1)
   * - R2
     - Code 0 lands no ladder leg on any summing node, so the summing nodes have no DC path and the op-amps latch after a code register resets
     - high
     - The terminating leg of every ladder lands on the summing node, so code D passes (D + 1) / 256 and every code has a DC path
     - the project's code0_ocm row at every corner (output common mode within 50 mV of vcm after wake-up at code 0), ``tests/test_measures.py`` (a given code 0 and the map over codes 0 to 255)
     - met, 21.6 mV worst over the four corners and 48.1 mV at the crossing ff_hot_low_vdd; 470 mV at tt before the fix
   * - R1
     - Every op-amp's output common mode swings 0.3 to 0.9 V off vcm at wake-up, because ready rises 50 ns after en while the op-amps are still biasing
     - high
     - CMFB pole moved to the sense node, which the ties hold at vcm; slower ibias edge and a delayed pair tail; feedforward tail mirrored from a replica of the second stage; a switched start-up current into that replica node; ready waits for a capacitor on the bias block's detector
     - the project's wakeup_ocm_peak row (at most 150 mV from the enable edge on) at every corner
     - met, 132 mV worst with the extracted op-amp (ss_cold_low); the crossing ff, 1.98 V, -40 C, passives high read 168 mV until the start-up device was lengthened (see the failure notes), and reads 125 mV since
   * - R3
     - The pair's drain sits at vdd less the load's Vsg, 85 mV across it at ss_cold, A0 43 to 46 dB, and the passband is -0.946 dB at ss, -40 C, passives low
     - high
     - Folded first stage with pfet fold sources and lvt pfet cascodes; the crossing is the corner ss_cold_low of the configuration
     - the project's opamp_pair_vds row (at least 350 mV, from node voltages), the passband row at ss_cold_low, ``doc/opamp_op.md``
     - met, pair Vds 916 mV worst, passband -0.19 dB at ss_cold_low; A0 rose to 54.9 to 57.5 dB and stays pending against 60
   * - R4
     - The output CMFB loop gain is near 5 and the output common mode ends 13 to 39 mV off vcm
     - medium
     - Feedforward tail on the second-stage replica, so the CMFB trims only a remainder; loop gain 7.9 to 8.7
     - the project's opamp_ocm_err row (at most 25 mV), wakeup_ocm and code0_ocm rows at every corner, ocm_mismatch at 8 samples, ``make crossings``
     - met, op-amp 16.8 mV and filter 20.4 mV worst at the corners, 23.7 mV at the crossings, 15.8 mV over the mismatch samples
   * - M1
     - A model that takes the UGF as its op-amp's GBW reads the cutoff 3.5 to 4.2% low
     - high
     - Fit the pole to the in-band points of the loaded run
     - the model_cutoff row at every corner, ``tests/test_model.py`` (a known op-amp recovered from two loads in both orders, and the in-band pole kept under a second pole)
     - met, the model's cutoff is within 0.07 to 0.42% of the transistors' at the four corners; the fitted in-band GBW into 0.8 kOhm is 376 to 963 MHz against a UGF of 208 to 360 MHz
   * - M2
     - The prototype test cannot pass with the project's input ladder
     - medium
     - The prototype test uses the prototype's input resistor; the project's values are tested against their own computed answer
     - ``tests/test_model.py``: the prototype test, and the project's input ladder against the prototype lifted by 20 log10(1250 / 1136)
     - met, the prototype gives -0.388 dB at 1 MHz, 0.500 dB ripple, 44.89 dB at 2 fc and 5.002 MHz; the project's input ladder gives +0.44 dB at 1 MHz with ideal op-amps
   * - L1
     - The drawn op-amp core must keep its rows once extracted
     - high
     - Core drawn by ``layout/opamp.py`` with a common-centroid input quad and mirrored pairs; every filter bench simulates the extracted core
     - ``signoff/opamp.toml`` (DRC, LVS and the UGF row on the drawn op-amp), the layout key in ``signoff/chanfilter.toml``, the pair_short fault, ``tests/test_layout.py``
     - DRC and LVS clean, UGF 208 MHz worst extracted; the wake-up peak needed the start-up current of R1 once extracted
   * - X1
     - Blocks may stop working at the crossings of the supply, temperature and passive ranges
     - medium
     - ``make crossings`` runs each block's shortest bench and the filter benches at the four crossings and writes ``doc/crossings.md``
     - ``doc/crossings.md``, ss_cold_low kept as a corner
     - the wake-up peak at ff, 1.98 V, -40 C, passives high read 168 mV before the start-up device was lengthened and 125 mV in the rerun of ``make crossings``
   * - X2
     - Mismatch of the eleven ladders and five op-amps may move the filter off its rows
     - medium
     - Whole-filter ac bench at 8 fixed-seed samples at tt, each with its own code search
     - the project's passband_mismatch, ripple_mismatch, rejection_mismatch, cutoff_mismatch and ocm_mismatch rows; output offset printed as a sigma
     - met in every sample: gain at 1 MHz -0.14 to +0.02 dB, cutoff 4.994 to 5.011 MHz, output offset 10.5 mV sigma
   * - PF1
     - A planted op-amp slip must fail a row and move a figure of the model
     - medium
     - The narrow_tail fault enters the pair tail at w=20 for w=200 and redraws the core
     - the narrow_tail [[fault]] of ``signoff/chanfilter.toml`` (fails opamp_gain_5mhz), one ``signoff sim`` of the model bench on a patched copy at tt
     - caught, the gain at 5 MHz falls to 2.65 to 14.4 against 30; on the model bench at tt the fitted A0 falls from 56.4 to 33.2 dB, the GBW from 602 to 34 MHz and the 5 MHz code moves from 65 to 79, and model_cutoff reads 8.07%
   * - S1
     - An xschem top level must place the macro with its pins in the subcircuit's order
     - low
     - ``circuits/chanfilter.sym`` lists the pins of README in the subcircuit's order and includes every block file when netlisted
     - ``tests/test_symbol.py`` (pins, directions and an xschem netlist of a placed instance)
     - met

Checks made outside signoff
---------------------------

The statuses above come from the ``.ci/run`` of a clean clone of this revision (``signoff run`` on both configurations, 1753 s on 8 cores), from ``make crossings`` for the crossings, and from ``signoff sim`` runs named in the failure notes. Kind ``models`` does not check that every corner of the lock runs, that the blocks are transistors, or that a figure comes from a simulation, so these were checked here.

- Every row has a value at each of its corners in ``build/signoff/chanfilter/spec/values.csv`` of the run, read row by row.
- signoff words every row of ``signoff/chanfilter.toml`` as met on the schematic, and its ``values.csv`` names the netlist as schematic, although the op-amp core is simulated from its extracted netlist there (each ``signoff sim`` of a filter bench lists only bias and r2r as schematics). ``signoff/opamp.toml`` holds the UGF row on the extracted core alone.
- ``tests/test_netlists.py`` holds every block to the kit's MOSFETs, res_high_po and cap_mim_m3_1 and the project's own subcircuits, with junction areas on every MOSFET and no ``m=``. The only other elements are the estimated wire loads of the top level.
- Every figure is printed by its deck from a measure of its own simulation, read deck by deck. The op-amp supply current of ``opamp_tran`` is an average over a transient after an enable edge.
