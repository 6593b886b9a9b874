Design review
=============

The plan was reviewed before design by working concrete cases through it (DR1 to DR7), and a second review of the plan added two more cases (SR1 and SR2). The reviews of the first cut, of the drawn op-amp and of the next steps added R1 to R4, M1 to M3, F1, N1, B1, P1, V1, V4 and V5, and an earlier step found OC1, which L1 replaces. Drawing the ladders answered V2 and V3 and added LD1 and the layout fault PF2. The review of the 10 MHz mode added L1 to L7; the drawn op-amp core's case, first named L1 here, is now D1, and drawing the whole op-amp and the bias block added D2 and D3. Each case below names the failing case, its severity, the fix that went into the design and the bench, row or test that covers it. Statuses are from the ``signoff run signoff/chanfilter.toml`` of this revision at its four corners, with the op-amp core and the ladders extracted.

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
     - met, 89.5 nV/rtHz at ff_hot with the op-amp cores and ladders extracted (47.0 at the 10 MHz code); the op-amp budget of 3.5 nV/rtHz is missed (3.99 at ff_hot) and out of reach after four attempts; 90.7 nV/rtHz at the crossing ff, 1.62 V, 125 C
   * - DR2
     - The code map is not monotonic, so bisection alone stops on a poor code
     - high
     - Search bisects, then scans eight codes each side and keeps the least error; every measure is checked
     - cutoff_5mhz and cutoff_10mhz rows, the code map of ``make typ``, ``tests/test_measures.py`` (a bump and a dip in the map, where the scan beats the bisection)
     - met, 0.44% and 0.55% worst over the four corners; the code map of ``make typ`` at tt covers codes 0 to 255, falls from one code to the next at 13 codes between 45 and 180 by up to 1.37%, and its largest step there is 2.94%; the model's code map is held to the transistors at both codes (M3)
   * - DR3
     - Passband gain at 1 MHz falls under -1.0 dB with 50 dB of op-amp gain
     - high
     - Input ladder scaled by 0.918 to make up the source and the finite-gain loss; A0 budget of 60 dB into 0.8 kOhm a side
     - passband row at every corner, tone_typ, opamp_dc_gain row
     - passband met (-0.27 dB worst, ss_cold_low), tone met (-0.095 dB); A0 budget missed at 54.9 dB and pending (B1)
   * - DR4
     - Outputs clamped to vcm blind the output CMFB and drag vcm at wake-up
     - high
     - Outputs and summing nodes shorted P to N, 1 MOhm ties to vcm, both released by ready; vcm drives gates only
     - wakeup row and the project's wakeup_vcm and wakeup_ocm rows at every corner
     - met, 1.45 us worst (1.19 us at the 10 MHz code), vcm moves at most 8.6 mV, output common mode within 20.5 mV
   * - DR5
     - A pfet feedforward pair has no headroom at ss_cold
     - high
     - nfet_01v8_lvt feedforward pair as the load of a pfet second stage
     - opamp_ugf, opamp_pm and cmfb_pm rows at ss_cold
     - met, 206 MHz and 72.4 deg at ss_cold with the extracted op-amp, phase margin 61.5 deg worst (ss_cold_low); met at the four crossings
   * - DR6
     - The UGF budget has no margin at ss_cold and misses at the slow hot crossing
     - medium
     - UGF budget of 200 MHz at tt and 150 MHz at every corner, bias from the constant-gm block in the bench
     - opamp_ugf row at every corner
     - met with the extracted op-amp (206 MHz worst), and 216.5 MHz at the slowest crossing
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
     - met, 89.1 and 44.5 worst at ss_cold; the model bench fits its own in-band GBW from two loads (M1)
   * - R2
     - Code 0 lands no ladder leg on any summing node, so the summing nodes have no DC path and the op-amps latch after a code register resets
     - high
     - The terminating leg of every ladder lands on the summing node, so code D passes (D + 1) / 256 and every code has a DC path
     - the project's code0_ocm row at every corner (output common mode within 50 mV of vcm after wake-up at code 0), ``tests/test_measures.py`` (a given code 0 and the map over codes 0 to 255)
     - met, 19.8 mV worst over the four corners and 23.0 mV at the crossings; 470 mV at tt before the fix
   * - R1
     - Every op-amp's output common mode swings 0.3 to 0.9 V off vcm at wake-up, because ready rises 50 ns after en while the op-amps are still biasing
     - high
     - CMFB pole moved to the sense node, which the ties hold at vcm; slower ibias edge and a delayed pair tail; feedforward tail mirrored from a replica of the second stage; a switched start-up current into that replica node; ready waits for a capacitor on the bias block's detector
     - the project's wakeup_ocm_peak row (at most 150 mV from the enable edge on) at every corner
     - met, 125 mV worst with the op-amp cores and ladders extracted (ss_cold_low), 123 mV at the 10 MHz code; the crossing ff, 1.98 V, -40 C, passives high read 168 mV until the start-up device was lengthened (see the failure notes), and reads 120 mV in the rerun of ``make crossings``
   * - R3
     - The pair's drain sits at vdd less the load's Vsg, 85 mV across it at ss_cold, A0 43 to 46 dB, and the passband is -0.946 dB at ss, -40 C, passives low
     - high
     - Folded first stage with pfet fold sources and lvt pfet cascodes; the crossing is the corner ss_cold_low of the configuration
     - the project's opamp_pair_vds row (at least 350 mV, from node voltages), the passband row at ss_cold_low, ``doc/opamp_op.md``
     - met, pair Vds 916 mV worst, passband -0.27 dB at ss_cold_low; A0 is 54.9 to 57.5 dB and stays pending against 60 (B1)
   * - R4
     - The output CMFB loop gain is near 5 and the output common mode ends 13 to 39 mV off vcm
     - medium
     - Feedforward tail on the second-stage replica, so the CMFB trims only a remainder; loop gain 7.9 to 8.7
     - the project's opamp_ocm_err row (at most 25 mV), wakeup_ocm and code0_ocm rows at every corner, ocm_mismatch at 8 samples, ``make crossings``
     - filter met, 20.5 mV worst at the corners, 23.7 mV at the crossings, 15.8 mV over the mismatch samples; the op-amp's own test stage misses with 37.4 mV (L1)
   * - M1
     - A model that takes the UGF as its op-amp's GBW reads the cutoff 3.5 to 4.2% low
     - high
     - Fit the pole to the in-band points of the loaded run
     - the model_cutoff row at every corner, ``tests/test_model.py`` (a known op-amp recovered from two loads in both orders, and the in-band pole kept under a second pole)
     - met, the model's cutoff is within 0.05 to 0.19% of the transistors' at the 5 MHz code and 0.07 to 0.59% at the 10 MHz code; the fitted in-band GBW into 0.8 kOhm is 458 to 1165 MHz against a UGF of 206 to 351 MHz
   * - M2
     - The prototype test cannot pass with the project's input ladder
     - medium
     - The prototype test uses the prototype's input resistor; the project's values are tested against their own computed answer
     - ``tests/test_model.py``: the prototype test, and the project's input ladder against the prototype lifted by 20 log10(1250 / 1136)
     - met, the prototype gives -0.388 dB at 1 MHz, 0.500 dB ripple, 44.89 dB at 2 fc and 5.002 MHz; the project's input ladder gives +0.44 dB at 1 MHz with ideal op-amps
   * - D1
     - The drawn op-amp core must keep its rows once extracted
     - high
     - Core drawn by ``layout/opamp.py`` with a common-centroid input quad and mirrored pairs; every filter bench simulates the extracted core
     - ``signoff/opamp.toml`` (DRC, LVS and the UGF row on the drawn op-amp), the layout key in ``signoff/chanfilter.toml``, the pair_short fault, ``tests/test_layout.py``
     - DRC and LVS clean, UGF 206 MHz worst extracted; the wake-up peak needed the start-up current of R1 once extracted
   * - X1
     - Blocks may stop working at the crossings of the supply, temperature and passive ranges
     - medium
     - ``make crossings`` runs each block's shortest bench and the filter benches at the four crossings and writes ``doc/crossings.md``
     - ``doc/crossings.md``, ss_cold_low kept as a corner
     - the wake-up peak at ff, 1.98 V, -40 C, passives high read 168 mV before the start-up device was lengthened; in the rerun of ``make crossings`` on this revision, with the op-amp cores and ladders extracted, every row held at the four crossings but the two op-amp budgets, with a peak of 120 mV there
   * - X2
     - Mismatch of the eleven ladders and five op-amps may move the filter off its rows
     - medium
     - Whole-filter ac bench at 8 fixed-seed samples at tt, each with its own code search
     - the project's passband_mismatch, ripple_mismatch, rejection_mismatch, cutoff_mismatch and ocm_mismatch rows; output offset printed as a sigma
     - met in every sample at both codes with the op-amp cores and ladders extracted: gain at 1 MHz -0.19 to -0.02 dB, cutoff 4.986 to 5.032 and 9.957 to 10.066 MHz, ripple at most 0.75 and 0.84 dB, output offset 12.6 mV sigma
   * - PF1
     - A planted op-amp slip must fail a row and move a figure of the model
     - medium
     - The narrow_tail fault enters the pair tail at w=20 for w=200 and redraws the core
     - the narrow_tail [[fault]] of ``signoff/chanfilter.toml`` (fails opamp_gain_5mhz), one ``signoff sim`` of the model bench on a patched copy at tt
     - caught, the gain at 5 MHz falls to 3.14 to 17.3 against 30; on the model bench at tt, before the ccm change, the fitted A0 fell from 56.4 to 33.2 dB, the GBW from 602 to 34 MHz and the 5 MHz code moved from 65 to 79, and model_cutoff read 8.07%
   * - F1
     - At the 10 MHz code the response peaks near the band edge: ripple 1.36 dB at tt, 1.89 dB at ss_cold, 1.01 dB at ss_cold_low
     - high
     - ccm of the op-amp halved to 0.75 pF, which raises its gain at 10 MHz by about a fifth with no current; lead resistors 1.25 times their earlier value; narrower ladder switches and larger leads were tried and rejected (failure notes)
     - the project's ripple_10mhz, passband_10mhz, rejection_10mhz, wakeup_10mhz, wakeup_ocm_peak_10mhz and noise_10mhz rows at every corner; ripple_10mhz_mismatch, rejection_10mhz_mismatch and cutoff_10mhz_mismatch at 8 samples; the ripple over eight codes each side of the picks (README)
     - met with the ladders extracted and the leads at 1.2 times, ripple 0.84 dB worst (tt), 0.84 dB over the samples, 0.69 dB worst at the 5 MHz code; over codes 126 to 138 at tt the ripple runs 0.55 to 0.90 dB and over codes 156 to 171 at ss_cold 0.57 to 0.84 dB
   * - M3
     - The model's code map misses the transistors by -1.88% at tt code 127, following the legs that are on
     - high
     - The model takes each ladder's switch capacitance (drains and a part for each leg on) and the op-amp's input capacitance and its coupling to the opposite output from block runs at the corner; the model bench also runs the transistors at the model's 10 MHz code
     - the project's model_cutoff_10mhz row (at most 1%) at every corner; ``tests/test_model.py`` (the capacitances recovered from synthetic admittances in both code orders, the cutoff moving the right way, missing or swapped figures failing)
     - met, 0.59% worst (ss_cold); the 5 MHz row reads 0.19% worst (ff_hot)
   * - N1
     - README's main command stops on a fresh clone, because the op-amp core has no GDS yet
     - medium
     - Every target that simulates depends on the GDS, which is drawn when missing or older than its script or netlist
     - README's two commands on a fresh clone with an empty HOME
     - met, set-up and ``make typ test`` passed
   * - B1
     - The op-amp's DC gain (54.9 dB against 60) and input noise (3.99 against 3.5 nV/rtHz) stay pending after three attempts
     - medium
     - A fourth attempt each: a gate-only first-stage common-mode sense in place of rcm, then a wider pair and a longer fold
     - opamp_dc_gain and opamp_noise rows; failure notes; ``doc/attempts/``
     - the DC gain reached 68.3 to 70.3 dB on the op-amp alone but raised the filter's ripple to 1.45 dB, so it is not merged and stays pending; the noise reached 3.39 nV/rtHz only with rows broken and is out of reach after four attempts
   * - P1
     - Active power doubles at ff_hot and no document says so
     - low
     - The power bench runs at every corner and a printed row gives its figure
     - the project's active_power_corners row, README, the datasheet
     - 22.0 mW at tt (no rise from this step's changes), 12.1 at ss_cold, 19.6 at ss_cold_low, 44.8 at ff_hot
   * - V1
     - New rows at the 10 MHz code would push CI past 30 minutes
     - medium
     - The tune deck gives the 10 MHz response from its own search; ac, wakeup and noise scan four codes each side of twice their 5 MHz code; the op-amp's transient moved to its own deck, so the small-signal rows and the op-amp fault no longer carry it
     - CI's time and CPU time, printed by ``.ci/run``
     - met, 1106 s on 8 cores and 100.0 CPU-minutes of user time in a CI run of this revision's circuits and benches (commit 52b4b7c) with the op-amp cores and ladders extracted, the loops and range benches included
   * - V2
     - Extracting the ladders multiplies the device count, and with it the memory and run time of every filter run
     - medium
     - Switches of two long fingers (four at 1136 Ohm), the out and dump switches of a leg in one diffusion; device count and peak memory measured on one extracted filter; whole-filter decks but the noise deck solve with KLU; ``signoff run -j 8`` in ``.ci/run``
     - README (device count, peak memory, CI's time), ``.ci/run``
     - met, 2,537 MOSFETs and 7,258 elements in one extracted filter netlist (2,069 and 3,717 with schematic ladders), 1.48 GB peak for one extracted AC run at tt, eight runs at once under 12 GB
   * - V3
     - One parameterised ladder cell cannot carry a layout, since a key on it puts one drawing into all eleven ladders
     - high
     - Four leaves ``r2r_1136``, ``r2r_2087``, ``r2r_2500`` and ``r2r_2995`` with literal sizes, called by name; the cell lists name the leaves
     - ``tests/test_netlists.py`` (the filter instantiates only the four leaves, each with its layout key in ``signoff/chanfilter.toml``; the ladder benches and the passives run call a leaf)
     - met
   * - V4
     - Every op-amp route for the 10 MHz mode costs current, and power has no room
     - medium
     - The 10 MHz fix adds no current (ccm and the leads are passives)
     - active_power row at tt, active_power_corners
     - met, 22.0 mW at tt
   * - V5
     - The 10 MHz error follows the bit pattern through the switch capacitance
     - medium
     - The model takes the switch capacitance from block runs; the lead is fixed and sized for both modes, checked over eight codes each side of each pick at tt and ss_cold
     - model_cutoff_10mhz row; the ripple over neighbouring codes in README
     - met at the picks; the model's error over codes 126 to 132 at tt stayed within +0.19 to +0.46% with schematic ladders (not scanned again with the ladders extracted)
   * - LD1
     - The ladders were schematics, so their switch and wiring capacitance on the summing nodes, which shapes the 10 MHz mode, was an estimate
     - high
     - ``layout/r2r.py`` draws the four leaves, P and N halves interleaved, one resistor width and orientation, dummies at both ends of each resistor row, each leg's switch pair in a guard ring under it; the filter runs them extracted; leads at 1.2 times for the coupling of the switch straps to the leg nodes (failure notes)
     - ``signoff/r2r.toml`` (DRC, LVS and the ladder_current row on the extracted leaves alone at tt, ss_cold and ff_hot); every row of ``signoff/chanfilter.toml`` with the ladders extracted; ``tests/test_layout_r2r.py``
     - met, every row of the filter holds with the ladders extracted but the three op-amp rows already pending; the 10 MHz ripple is 0.84 dB worst (0.84 over the samples)
   * - PF2
     - A planted slip in a drawn ladder must fail LVS
     - medium
     - The r2r_crossed_drain fault moves the drain straps of moutp4 onto the outn track
     - the [[fault]] of ``signoff/r2r.toml`` (fails lvs)
     - caught, on every leaf
   * - L1
     - The op-amp oscillates differentially in its own resistive test stage (2.5 kOhm in and back, 2 pF), 99 to 114 MHz from about 1.1 us after the enable edge, and no row judged the loops that the integrators close; the common-mode ripple that OC1 described is the oscillation's second harmonic
     - high
     - The stage is judged by Tian's probe at the op-amp's outputs and by a 10 mV step; three attempts on the op-amp (Miller compensation, a wider pair with less Miller capacitance, a narrower replica) missed the margin or the gain rows at 5 and 10 MHz. Each integrator's loop is measured in place, and the leads of integrators 1 and 5 went from 108 to 72 Ohm for its margin
     - the project's stage_pm, stage_ring and opamp_ocm_err rows (``opamp_tran``); loop_pm, loop_gm and loop_cm_pm (the loops bench); ``tests/test_loops.py`` (a two-pole loop of known margin, margins in both orders, missing and garbled results)
     - loop rows met at every corner: least phase margin 45.2 deg at ss_cold_low (46.1 at tt, 47.8 at ss_cold, 46.2 at ff_hot, each at integrator 1 and code 191), gain margin at least 31.3 dB, common-mode phase margin at least 72.0 deg; the stage rows are missed and pending after three attempts: -11.2 deg at ss_cold_low (3.0 at ss_cold) and 314 mV pp of ringing at ff_hot; opamp_ocm_err 34.3 mV at ff_hot, pending
   * - L2
     - The top codes oscillate (code 255 rail to rail at 14.6 MHz at ss_cold_low), and README called every code valid
     - high
     - Valid codes 0 to 199 stated in README, the datasheet and the symbol; 199 lies 12% above the highest 10 MHz code at any corner or crossing (177)
     - the project's range_wake, range_wake_legs, range_ring and range_ring_legs rows (the range bench) and the loop rows at codes 199 and 191
     - met at every corner: wake-up at most 1.79 us at codes 199 and 191 (ss_cold), ringing at most 0.0056 mV pp after the step; the loop rows hold at both codes
   * - L3
     - ``ready`` rose before the op-amps' tails were on, since its delay scaled with the reference current while each tail follows its gate through a fixed RC
     - high
     - A replica of one op-amp's ibias node and tail network at an eighth of the current in the bias block, and a detector on it; ``ready`` is the NOR of the reference detector, the tail detector and enb
     - the wake-up bench prints the largest distance of any tail gate from its final value when ``ready`` rises (``wakeup.tailg_dist_pct``, a printed row), the wake-up rows, the bias bench's power-down checks of the replica
     - met: the tail gates are at most 0.93% from their final voltage when ``ready`` rises (ff_hot; 0.11% at ss_cold; project row wakeup_tail_gate, limit 2%); wake-up 1.79 us at ss_cold, against 1.45 us before
   * - L4
     - The least loop margin is at the code with the most legs on, not at the highest code
     - medium
     - The loops and range benches also run code 191, which has eight legs on, the most from 184 up
     - the loop rows and the range rows at code 191
     - met: code 191 sets the least phase margin at every corner, and its wake-up and ringing rows hold
   * - L5
     - The probe deck could break the CI budget, since ngspice solves the operating point before every AC run, and the gate-only sense needed source stepping
     - medium
     - One probe per op-amp, between its core and its pins, so that the fixture's operating-point hint lets Newton converge without stepping at every corner; the gate-only sense is not merged (fifth attempt on the DC gain not made, failure notes)
     - the CPU time of each configuration printed by ``.ci/run``; the loops bench's share in the closing note
     - met: no operating point of the loops bench needed gmin or source stepping; CI took 1106 s on 8 cores and 100.0 CPU-minutes, of which the loops bench took about 15 minutes over its four corners
   * - L6
     - A quiet transient with no stimulus does not show stability
     - medium
     - A 10 mV differential step after the wake-up in the op-amp's test stage and in the range bench, its ringing read 1 to 1.5 us later; ``benches/ringing.inc`` with its tests
     - stage_ring and the range rows; ``tests/test_measures.py`` (an RLC step of known ringing, a falling step, a step after the run)
     - the step shows the stage's oscillation at tt, ff_hot and ss_cold_low and its decay at ss_cold, where the margin is 3.0 deg; the filter's integrators ring at most 0.0056 mV pp 1 us after the step at codes 199 and 191
   * - L7
     - The op-amp's MIM capacitors do not fit over the core beside its met3 trunks, since capm keeps 1.34 um from unrelated met3 and only about 5,800 of the core's 8,900 um2 is clear
     - medium
     - The six capacitors are cap_mim_m3_2 (met4 to met5) over the transistor rows, 50 um wide, with each bottom plate on the quieter node; the cell grew only for the resistor rows below the transistors
     - DRC of ``signoff/opamp.toml`` (KLayout and Magic's full rules) and its printed area
     - met: DRC clean, the drawn op-amp is 52.3 by 208.0 um (10,879 um2)
   * - D2
     - The op-amp's resistors and MIM capacitors were schematics above the drawn core, so the wake-up, the common-mode loops and the loaded gain were judged without their wiring
     - high
     - The op-amp drawn whole as one leaf by ``layout/opamp.py``: res_high_po segments of one width and length, the matched pairs interleaved, dummies at the ends; the loops bench breaks the leaf's extracted netlist between its MOSFETs and its outputs
     - LVS of the whole op-amp and opamp_ugf on the extracted cell (``signoff/opamp.toml``); every filter row with the op-amp extracted; the planted pair short and narrow tail
     - met: LVS matches 415 extracted devices, the UGF is 201 MHz at ss_cold; the extracted leaf carries 2.4 pF of wiring against 1.2 pF for the core, its loaded gain at 5 and 10 MHz fell 4 to 6%, and the ripple at the 10 MHz code rose to 1.13 dB at ss_cold until integrator 3's lead went to 92 Ohm (failure notes)
   * - D3
     - The bias block was a schematic, so ready, the start-up and the reference current were judged without its wiring
     - high
     - The bias block drawn by ``layout/bias.py`` with its mirror common-centroid; the tail replica's resistor shortened from 2.4 MOhm to 600 kOhm with a longer xmtr gate, since the drawn 2.4 MOhm chain delayed ready by 0.4 to 0.7 us (failure notes)
     - ``signoff/bias.toml`` (DRC, LVS, start-up and reference current on the extracted block at every corner); the filter's wake-up and tail-gate rows with the bias extracted
     - met: the extracted bias starts within 0.13 us and gives 12.2 to 36.7 uA; the filter wakes within 1.77 us at ss_cold, and every tail gate is within 0.85% of final when ready rises
   * - S1
     - An xschem top level must place the macro with its pins in the subcircuit's order
     - low
     - ``circuits/chanfilter.sym`` lists the pins of README in the subcircuit's order and includes every block file when netlisted
     - ``tests/test_symbol.py`` (pins, directions and an xschem netlist of a placed instance)
     - met
   * - U1
     - Wake-up, cutoff-code and active-power figures omitted that vcm must settle after power-up, that codes follow die temperature, and that the input was at rest
     - medium
     - Each condition stated in README and the datasheet
     - ``tests/test_datasheet.py``
     - stated

Checks made outside signoff
---------------------------

The statuses above come from the ``.ci/run`` of a clean clone of this revision (``signoff run`` on the three configurations, 1078 s on 8 cores), from ``make crossings`` for the crossings, and from ``signoff sim`` runs named in the failure notes. Kind ``models`` does not check that every corner of the lock runs, that the blocks are transistors, or that a figure comes from a simulation, so these were checked here.

- Every row has a value at each of its corners in ``build/signoff/chanfilter/spec/values.csv`` of the run, read row by row.
- signoff words every row of ``signoff/chanfilter.toml`` as met on the schematic, and its ``values.csv`` names the netlist as schematic, although the op-amp core and the ladder leaves are simulated from their extracted netlists there (each ``signoff sim`` of a filter bench lists only bias as a schematic). ``signoff/opamp.toml`` holds the UGF row on the extracted core alone.
- ``tests/test_netlists.py`` holds every block to the kit's MOSFETs, res_high_po and cap_mim_m3_1 and the project's own subcircuits, with junction areas on every MOSFET and no ``m=``. The only other elements are the estimated wire loads of the top level.
- Every figure is printed by its deck from a measure of its own simulation, read deck by deck. The op-amp supply current of ``opamp_tran`` is an average over a transient after an enable edge.
