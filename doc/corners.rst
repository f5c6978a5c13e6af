Crossed corners
===============

The locked corners pair slow devices with the low supply, the cold end and high resistors and
capacitors, and fast devices with the high supply, the hot end and low resistors and capacitors. The
six corners below break those pairings. A corner crossed in supply or temperature keeps the
resistors and capacitors of the locked corner of its process, and sf and fs take typical ones, because
the inverter chains of the LO buffers set the duty from the balance of N and P.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1v70_m30c_rclow
     - ss
     - 1.7 V
     - -30 C
     - low
   * - ff_1v70_85c
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ff_1v90_85c_rchigh
     - ff
     - 1.9 V
     - 85 C
     - high
   * - ss_1v70_85c
     - ss
     - 1.7 V
     - 85 C
     - high
   * - sf_1v80_27c
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - fs_1v80_27c
     - fs
     - 1.8 V
     - 27 C
     - typical

How the figures are made
------------------------

Each block's shortest bench runs once at each corner, outside CI, with::

   taskset -c 4,5 make crossed

The block decks in ``benches/blocks`` (``lna_ac``, ``efp_quad_tran``, ``trim_dac_dc``) are run as
``make blocks`` runs them, with a kit file of their own corner written into ``build/kit``. The
benches ``tia_loop``, ``tia_startup`` and ``lo_phase`` run through ``signoff/crossed.toml``, which holds
the same six corners, as ``signoff sim signoff/crossed.toml BENCH --corner CORNER``. Logs are written
to ``build/crossed/CORNER``. Every figure below is from the schematic without mismatch, recorded
before the quad and the ladder were drawn. Since then ``signoff/crossed.toml`` simulates the drawn
core from its extraction, as the locked configuration does, and CI judges its rows on that. The trim
span below is that of the 45 mV string of the time, which was later resized to 14.2 mV and was not run
again at these corners. The whole receive chain is not run at these corners.

One run of the target took 17.3 CPU minutes with the machine shared by other work.

Since this record was made, ``trim_dac_dc`` was removed because it repeated the ladder bench of
``signoff/core.toml``, and ``efp_quad_tran`` no longer prints gate edges, which ``lo_phase`` measures.
``make crossed`` now runs ``lna_ac`` and ``efp_quad_tran``, and the trim span and DNL rows below were
not run again.

Results
-------

Corners are given in the order of the table above (ss cold with low R and C, ff at 1.7 V, ff with
high R and C, ss hot, sf, fs). Limits are the specification's, and budgets are the architecture's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit or budget
     - ss cold, RC low
     - ff 1.7 V
     - ff, RC high
     - ss hot
     - sf
     - fs
   * - LNA S11 worst over 925 to 960 MHz (``lna_ac``)
     - -10 dB max
     - -14.0 dB
     - -15.8 dB
     - -13.5 dB
     - -13.8 dB
     - -23.2 dB
     - -23.1 dB
   * - LNA transconductance at 942 MHz (``lna_ac``)
     -
     - 101.4 mS
     - 99.9 mS
     - 92.1 mS
     - 91.7 mS
     - 100.6 mS
     - 100.7 mS
   * - LNA current per side (``lna_ac``)
     - 3 mA
     - 3.02 mA
     - 3.03 mA
     - 3.07 mA
     - 3.02 mA
     - 2.90 mA
     - 3.11 mA
   * - Quad conversion, I path (``efp_quad_tran``)
     -
     - -8.10 dB
     - -8.18 dB
     - -8.55 dB
     - -8.90 dB
     - -8.14 dB
     - -8.34 dB
   * - Quad rejection at 45 MHz relative to 2 MHz, I path (``efp_quad_tran``)
     -
     - 14.3 dB
     - 15.1 dB
     - 17.2 dB
     - 17.9 dB
     - 15.2 dB
     - 15.6 dB
   * - Embedded pole (``efp_quad_tran``)
     -
     - 8.6 MHz
     - 7.8 MHz
     - 5.9 MHz
     - 5.4 MHz
     - 7.6 MHz
     - 7.3 MHz
   * - Trim span (``trim_dac_dc``)
     - 45 mV
     - 45.08 mV
     - 45.08 mV
     - 45.09 mV
     - 45.08 mV
     - 45.08 mV
     - 45.08 mV
   * - Largest DNL magnitude (``trim_dac_dc``)
     -
     - 0.23 LSB
     - 0.22 LSB
     - 0.21 LSB
     - 0.23 LSB
     - 0.22 LSB
     - 0.22 LSB
   * - TIA loop phase margin, worse set-B state (``tia_loop``)
     - 45 deg min
     - 66.0 deg
     - 65.7 deg
     - 76.8 deg
     - 75.6 deg
     - 72.0 deg
     - 71.8 deg
   * - TIA CMFB phase margin, worse set-B state (``tia_loop``)
     - 45 deg min
     - 45.9 deg
     - 53.5 deg
     - 59.9 deg
     - 56.0 deg
     - 53.7 deg
     - 56.1 deg
   * - TIA tail margin (``tia_loop``)
     - 0 V min
     - 0.183 V
     - 0.483 V
     - 0.673 V
     - 0.317 V
     - 0.305 V
     - 0.541 V
   * - TIA output common mode settled, slowest start (``tia_startup``)
     - 5 us max
     - 2.10 us
     - 2.23 us
     - 2.33 us
     - 2.30 us
     - 2.24 us
     - 2.09 us
   * - LO duty at the switch gates (``lo_phase``)
     - 24 to 26%
     - 25.54%
     - 24.77%
     - 24.82%
     - 24.95%
     - 25.36%
     - 24.84%
   * - Slowest gate rise, 10 to 90% (``lo_phase``)
     - 60 ps max
     - 55.4 ps
     - 49.3 ps
     - 45.2 ps
     - 59.2 ps
     - 49.1 ps
     - 45.9 ps
   * - Slowest gate fall, 10 to 90% (``lo_phase``)
     - 60 ps max
     - 49.6 ps
     - 48.7 ps
     - 47.7 ps
     - 58.2 ps
     - 46.0 ps
     - 46.0 ps
   * - Overlap of lo0 with lo90 (``lo_phase``)
     -
     - 5.6 ps
     - -2.4 ps
     - -1.9 ps
     - -0.5 ps
     - 3.7 ps
     - -1.6 ps
   * - Four LO buffers (``lo_phase``)
     -
     - 7.83 mW
     - 8.44 mW
     - 11.00 mW
     - 8.34 mW
     - 9.18 mW
     - 9.28 mW

Every block works at every crossed corner and every figure holds its limit. The quad's rejection is
that of the quad alone into ideal virtual grounds, and the TIA's own pole adds to it in the chain.
The deck ``efp_quad_tran`` also prints gate edges, but when this record was made its ``fall_ps`` read
the wrong edge at four of these corners, so the edges above are taken from ``lo_phase``. The deck now
measures the fall after its own start.

Cases near their limit
----------------------

The CMFB phase margin is 45.9 degrees at ss_1v70_m30c_rclow, against 53.3 degrees at the locked ss
corner with high resistors and capacitors. Both TIA stability rows are therefore held at all six
crossed corners in ``signoff/crossed.toml``, which CI runs (``tia_loop`` alone, about 16 CPU seconds).

The slowest LO gate rise is 59.2 ps at ss_1v70_85c, within the 60 ps budget by less than 1 ps.
