Sine check of the model
=======================

The real-number model stands in for the transistors in every long record, so its SNDR, best pole code and HD3 must agree with a transistor record of the same input. The sine check runs the whole modulator on transistors (the drawn OTA1 and int1_sc from their extraction, the other cells from their schematics) with a -6 dBFS sine, and the model at the same corner with parameters from the same block fixtures. Both run without noise: ngspice adds no transient noise unless asked, and the model runs with its noise off. It is run outside CI because one record takes about an hour of one thread.

Running it
----------

Run the check at one corner with::

    make sine CORNER=tt
    make sine CORNER=ss_hot

The target runs ``signoff sim benches/sine.toml sine`` and prints the result file ``build/sine-CORNER-CYCLES/spec/sine/CORNER/sine_result.txt``. ``CYCLES`` (2,048 by default) sets the analysed record and ``SETTLE`` (256 by default) the cycles that come before it. ``make sine CYCLES=256 SETTLE=64`` checks the tooling in about ten minutes. On a record shorter than 1,536 cycles the band is widened to hold the tone and its third harmonic, and the result says that it is not judged.

Method
------

The transistor deck, ``benches/modulator_sine.sp``, is the modulator bench's deck with a sine in place of the DC input and without the logic. The tone lies at bin 7 of the record (34.2 kHz for 2,048 cycles), so it is coherent and its third harmonic lies in band. The script samples y1 and y2 in phase 1 of every cycle and forms the logic's Y0, U and V from them. It checks its own cancellation terms against the logic's in the model record, so a slip in either shows as a failed run.

For each record the SNDR is computed at every pole code k from -32 to 31 with the model bench's window and band (4-term Blackman-Harris, DC to fs/64). The best code is the code of the highest SNDR. HD3 is read at the transistors' best code in both records.

The model passes when all three hold:

.. list-table::
   :header-rows: 1

   * - Figure
     - Rule
   * - SNDR at the transistors' best code
     - model within 2 dB of the transistors
   * - Best code
     - within one step of the transistors'
   * - HD3 at the transistors' best code
     - within 3 dB, where either record lies above -90 dBc

A noiseless 2-2 record scatters by about 1 dB (one standard deviation) with tiny changes of leak or tone phase, and the model's tone starts at a different phase from the transistors', so the 2 dB rule leaves room for that scatter and no more.

Results
-------

Each run is recorded here with its commit, corner and verdict, failures included. Both runs below were made with ``make sine`` on the build of commit 86d3035 (OTA1 from its merged extraction), 2,048 cycles after 256, one thread each, on 23 December 2026; each took about 90 minutes beside other runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Transistor SNDR, best k, HD3
     - Model SNDR at that k, best k, HD3
     - Verdict
   * - make sine on commit f621fa7, started 23 December 2026
     - tt
     - not finished
     - not finished
     - not judged: the run was stopped in its transistor record
   * - make sine on commit f621fa7, started 23 December 2026
     - ss_hot
     - not finished
     - not finished
     - not judged: as at tt
   * - make sine on commit 86d3035
     - tt
     - 90.36 dB, k = 0, -99.2 dBc
     - 85.59 dB, k = 1 (87.42 dB there), -97.7 dBc
     - missed: the model reads 4.78 dB below the transistors at k = 0; the best code is within one and HD3 is not judged (both under -90 dBc)
   * - make sine on commit 86d3035
     - ss_hot
     - 87.49 dB, k = 0, -93.3 dBc
     - 85.54 dB, k = 0, -99.3 dBc
     - met: 1.95 dB below, the same best code, HD3 not judged (both under -90 dBc)

The miss at tt
--------------

A noiseless record near 88 dB is set by the first stage's quantisation noise that leaks past the cancellation filter, so it follows the poles and gains of INT1 and INT2 to a few parts in 10^5. The model was rerun by hand on the same parameters with one term changed at a time (scratch script around ``tools/sine_bench.py``'s model record and code sweep): INT2's leak lowered by 8.1e-5 gives 89.69 dB at k = 0 and best code 0, 0.7 dB from the transistors, while INT1's gain raised by 1.36e-4 gives 87.44 dB and INT1's leak lowered by 2.6e-5 88.32 dB. 8.1e-5 is the gap between INT2's leak fitted from the 200-cycle transistor run at tt (0.999323) and the same fit of the model's replay (0.999404), and the same gap is 2.2e-4 at fs_hot, where the leak agreement row is open (CI run of commit 8de66f5). So the model's INT2, fitted from int_steps, leaks less than INT2 in the loop. The model is not yet mended for it: int_steps drives INT2 from a source through 1 kohm and 0.5 pF, not from OTA1, and which difference of the two drives sets the extra loss is not found. The case stays listed in ``signoff/pending`` with its figures. At the noise floor of the calibrated record, 75.7 dB at tt, a noiseless part of 85.6 or 90.4 dB takes about 0.5 or 0.15 dB off the SNDR.
