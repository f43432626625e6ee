Spec file
=========

A spec file describes one converter on one kit. It is a Tcl dict of keys and
values, one pair a line, with comment lines that start with ``#``. Thimux
parses it as a list and never evaluates it, so brackets and dollar signs are
data. Every key must be given exactly once. A missing, repeated or unknown
key, a value that is not of its kind, a value outside its range and a kit
that Thimux does not know all stop the reader with a message that names the
key.

.. list-table::
   :header-rows: 1

   * - key
     - kind
     - range
     - meaning
   * - name
     - name
     - letters, digits and underscores
     - converter name (``tflash3``)
   * - kit
     - kit
     - ``sky130``, ``sg13g2``
     - process kit and cell library
   * - bits
     - integer
     - 2 to 6
     - resolution, 2^bits - 1 outputs
   * - vdd
     - number
     - 0.5 to 5.0
     - supply in volts
   * - gates_max
     - integer
     - 1 to 64
     - largest block of the prediction sweep and of the paper's heuristic
   * - candidates
     - integer
     - 8
     - candidate blocks per output, the inputs of ``tmux8``
   * - block_gates
     - list of integers
     - one value 1 to 64 for each output, output 1 first
     - largest number of gates in a block of the trim bank
   * - outer_gates
     - integer
     - 1 to the gate limit of outputs 1 and 2^bits - 1
     - gates of each of the eight equal pure blocks of outputs 1 and
       2^bits - 1
   * - slice
     - integer
     - 1 to 2^bits - 1
     - output whose slice the slice report covers
   * - sweep_mv
     - number
     - 0.05 to 10.0
     - step of the current-balance sweeps in mV
   * - lsb_floor_mv
     - number
     - 1.0 to 1000.0
     - smallest LSB that the code search accepts, in mV
   * - dnl_limit_lsb
     - number
     - 0.01 to 2.0
     - the specification's limit on the largest abs(DNL) after trim
   * - inl_limit_lsb
     - number
     - 0.01 to 2.0
     - the specification's limit on the largest abs(INL) after trim
   * - bank_dnl_lsb
     - number
     - 0.01 to dnl_limit_lsb
     - the bank's bound on the largest abs(DNL) on the nominal curves
   * - bank_inl_lsb
     - number
     - 0.01 to inl_limit_lsb
     - the bank's bound on the largest abs(INL) on the nominal curves
   * - bank_yield
     - number
     - 0.0 to 1.0
     - share of mismatch draws that must meet the bank's mismatch target
   * - bank_yield_dnl_lsb
     - number
     - 0.01 to dnl_limit_lsb
     - the bank's mismatch target: largest abs(DNL) that some pair of codes
       must reach in a draw
   * - bank_draws
     - integer
     - 10 to 100000
     - mismatch draws of the yield
   * - draw_seed
     - integer
     - 1 to 2^31 - 1
     - seed of the draws
   * - mismatch_samples
     - integer
     - 2 to 1000
     - seeds of the per-gate mismatch decks
   * - mismatch_gates
     - integer
     - 1 to 64
     - gates of each kind in one mismatch deck

``specs/tflash3_sky130.spec`` holds the SKY130 converter (``bits 3``,
``vdd 1.8``, ``gates_max 12``, ``candidates 8``, ``block_gates 16`` on
every output, ``outer_gates 4``, the specification's limits of 0.5 LSB,
bank bounds of 0.15 LSB and a mismatch target of 0.35 LSB in 0.975 of 2000
draws). ``specs/tflash3_sg13g2.spec`` holds the SG13G2 converter at
``vdd 1.2``, with the gate limit and bounds of the first SKY130 bank (12
gates, 0.35 LSB) and ``outer_gates 1`` until its bank is built.

Kit tables
----------

Each kit has one table in ``thimux/kit.tcl``. It names the cells that Thimux
places and the facts that the views do not carry. Pin orders and the devices
of every cell are read from the kit's SPICE view when the table is loaded.

.. list-table::
   :header-rows: 1

   * - entry
     - sky130
     - sg13g2
   * - NAND4, NOR4, inverter
     - sky130_fd_sc_hd__nand4_1, __nor4_1, __inv_1
     - sg13g2_nand4_1, sg13g2_nor4_1, sg13g2_inv_1
   * - mux
     - sky130_fd_sc_hd__mux2_1, __mux4_1
     - sg13g2_mux2_1, sg13g2_mux4_1
   * - tap
     - sky130_fd_sc_hd__tapvpwrvgnd_1
     - none (tapped cells)
   * - devices read from the NAND4
     - nfet_01v8 (0.65/0.15 um), pfet_01v8_hvt (1.0/0.15 um)
     - sg13_lv_nmos (0.74/0.13 um), sg13_lv_pmos (1.12/0.13 um)
   * - row height, site
     - 2.72 um, 0.46 um
     - 3.78 um, 0.48 um
   * - low supply of the fits
     - 1.62 V
     - 1.08 V
   * - model library
     - libs.tech/combined/sky130.lib.spice
     - libs.tech/ngspice/models/cornerMOSlv.lib
