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

Each run is recorded here with its commit, corner and verdict, failures included.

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
     - not judged: the run was still in its transistor record when this file was written
   * - make sine on commit f621fa7, started 23 December 2026
     - ss_hot
     - not finished
     - not finished
     - not judged: as at tt
