Bias, shorting switch and RX drawn
==================================

1 Design
--------

duira_bias, duira_short and the new leaf cell duira_rx are each drawn
by one klayout.db script (layout/duira_bias.py, duira_short.py,
duira_rx.py) on the layers and guard rings of layout/common.py. Each
row sits in its own guard ring, with contacts and met1 on all four
sides and its bottom and top sides strapped on met2 to the rail's met3
column, as in the core. Each script carries its own small strap helper
for that. The ports are labelled on met3 columns (bias, switch) or on
met2 over the resistor heads and met1 on the ring (RX).

The matching choices are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
     - Reason
   * - xcn1 against xcn2a to xcn2d
     - xcn2a, xcn2b, xcn1, xcn2c, xcn2d in one row, one finger each
     - xcn1 and the group of four share the row centre as centroid
   * - xcp1 and xcp2
     - xbp, xcp1, xcp2, xgp, mirrored about the row centre
     - one finger each, so no common centroid exists (section 2)
   * - xres (res_high_po_0p35, l = 50.2 um)
     - straight, between two dummies of its own size 0.6 um away
     - both heads of each dummy go to the substrate ring, so LVS drops them
   * - RX (res_high_po, w = 2.85 um, l = 20.3 um)
     - straight, between two dummies of its own size 0.6 um away
     - same as xres
   * - xsn and xsp
     - 12 and 8 fingers of 5 um, source strips at both ends
     - ELEC strips lie inside the row, and each row has a guard ring and
       a collecting ring, as the core's rows on Z

Every row ends in a dummy finger whose terminals are all on its
neighbour strip's net, so extraction drops it.

2 Bias fingers
--------------

The first drawn bias split every 4 um device into fingers of 1 um, then
2 um, to put xcp1 and xcp2 in common centroid. LVS matched, but the
narrow fingers shifted the threshold. With 2 um fingers the bias bench's
PMOS load read 0.755 uA against 1.000 uA on the schematic (tt), and the
idle bench gave 408 uW against 207 uW, which fails the 250 uW row. The
core's mirrors on VBP and VBN have 2 to 6 um fingers and were sized
against the bias's single 4 um fingers.

Every bias device now keeps the schematic's single finger. The bias bench
then reads 0.9997 uA on the NMOS load and 0.9993 uA on the PMOS load at
tt, as on the schematic, and idle power is 207.06 uW. xcp1 and xcp2 are
mirrored about the row centre instead of in common centroid.

3 Results
---------

The configurations signoff/duira_bias.toml, duira_short.toml and
duira_rx.toml each pass (DRC in KLayout and Magic, LVS, extraction,
LEF and their row). The table gives each row's figure on the
extraction.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - unit_current (uA)
     - 0.5 to 1.6
     - 1.000
     - 0.820
     - 1.336
   * - switch_resistance (Ohm)
     - at most 250
     - 64.1
     - 184.6
     - 37.3
   * - rx_resistance (kOhm)
     - 2.0 to 2.9
     - 2.455
     - 2.749
     - 2.171

The switch reads 184.6 Ohm at slow on the extraction against 157.3 Ohm
on the schematic. The 5 um fingers fall in another model bin than the
schematic's single 60 um and 40 um devices. The switch's ELEC leakage in
standby rises from 0.7 pA to 10 pA at slow for the same reason.

The channel benches at tt, with the bias, switch, RX and core extracted
and the DAC schematic, are compared below with the CI figures of the
datasheet (core extracted alone). All were run with
`signoff sim signoff/duira.toml BENCH --corner tt`.

.. list-table::
   :header-rows: 1

   * - Figure
     - Blocks drawn
     - Core drawn alone
   * - Bias start-up, startup.start_us
     - 7.79
     - 4.65
   * - Drive start-up, startup.drive_us
     - 8.40
     - 7.95
   * - Wake time, wake.wake_us
     - 8.32
     - 8.38
   * - Standby current, standby.standby_ua
     - 0.00120
     - 0.00124
   * - Idle power, idle.power_uw
     - 207.06
     - 207
   * - ELEC leakage after a pulse, leak.leak_na
     - 0.0271
     - 0.0163
   * - Full scale, cycle.fs_ua
     - 95.47 to 95.51
     - 95.5
   * - Net charge, cycle.charge_pct
     - -0.123
     - -0.124
   * - Settling, cycle.settle_lsb
     - 0.0085
     - 0.0092
   * - Pulse power at 50 Hz, cycle.pulse_power_uw
     - 7.51
     - 7.51
   * - Model full-scale error, model.fs_error_pct
     - 0.0263
     - 0.0263
   * - Noise at full scale, noise.noise_na
     - 5.88 to 8.76
     - 5.88 to 8.76

The bias starts 3 us later after a 1 us ramp, because its extraction adds
wiring capacitance to ncore and VBP. The leakage rises with the switch's
extracted fingers (section 3).

The extractions lengthen the runs. At tt the cycle bench took 38.8 s
against 33.2 s with the bias, switch and RX on their schematics, the
leak bench 47.5 s against 41.2 s, and the model bench 62.0 s against
34.6 s (wall times on the shared machine, two runs at a time).

4 Noise bench names
-------------------

The noise and model benches read RX's and the bias resistor's noise
shares by instance name. Magic numbers the extracted instances, so the
schematic names no longer exist once a block is drawn. RX's schematic
instance is named x0 and uses the kit's res_high_po_2p85 cell, which is
the generic res_high_po at w = 2.85 um, so RX reads as x0.x0 on the
schematic and on the extraction. Dropping the bias resistor's share from
the noise bench's check was the first fix, and it eased that check. The
noise bench now writes every device's share to a file, and its post adds
up the string, the bias resistor and RX by the block that holds them,
whatever Magic names them, and stops if any of the three is silent (noise
bench at tt with the bias, switch, RX and core drawn: string 0.239 nA,
bias resistor 0.118 to 0.125 nA, RX floor 0.805 nA).
