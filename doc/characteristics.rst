.. Made by doc/tables/characteristics.py from the signoff run folders and those of make crossings;
   edit that script, not this file.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - min
     - typ
     - max
     - unit
     - over
     - bench
     - source
   * - f0_norm, BP peak times R1C1(corner)/R1C1(tt)
     - 4.7 to 5.3
     - 4.904
     - 4.993
     - 5.050
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0, not normalised
     -
     - 4.018
     - 4.993
     - 6.251
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - Q
     - 0.62 to 0.85
     - 0.688
     - 0.697
     - 0.706
     -
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - BP peak gain into 10 kOhm
     -
     - -0.70
     - -0.52
     - -0.36
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch depth
     - at least 26
     - 39.8
     - 41.4
     - 45.1
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch against the BP peak frequency
     - -2 to +2
     - -1.56
     - -1.00
     - -0.21
     - %
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - the same with VREF at 0 Ohm
     - -2 to +2
     - -1.78
     - -1.23
     - -0.45
     - %
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch depth with VREF at 0 Ohm
     - at least 26
     - 34.3
     - 34.9
     - 35.6
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0_norm with VREF at 0 Ohm
     - 4.7 to 5.3
     - 4.890
     - 4.976
     - 5.032
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0_norm without output loads
     - 4.7 to 5.3
     - 4.902
     - 4.991
     - 5.047
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - Q without output loads
     - 0.62 to 0.85
     - 0.689
     - 0.698
     - 0.707
     -
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - HP gain above the input, 1 pF
     -
     - 0.19
     - 0.35
     - 0.52
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0_norm, 5 pF and 10 kOhm on every output
     - 4.7 to 5.3
     - 4.800
     - 4.885
     - 4.945
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - Q, 5 pF
     - 0.62 to 0.85
     - 0.724
     - 0.734
     - 0.743
     -
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch depth, 5 pF
     - at least 26
     - 40.0
     - 41.6
     - 45.3
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch against the BP peak, 5 pF
     - -2 to +2
     - 0.57
     - 1.18
     - 1.92
     - %
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - HP gain above the input, 5 pF
     - at most 2
     - -0.73
     - -0.55
     - -0.40
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0 at the trimmed code
     - 4.95 to 5.05
     - 4.987
     - 4.993
     - 5.017
     - MHz
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - trimmed code
     -
     - 4
     - 29
     - 61
     -
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - Q at the trimmed code
     - 0.62 to 0.85
     - 0.697
     - 0.697
     - 0.699
     -
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - notch depth at the trimmed code
     - at least 26
     - 38.7
     - 41.4
     - 46.6
     - dB
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - notch against the BP peak, trimmed
     - -2 to +2
     - -1.74
     - -1.00
     - -0.45
     - %
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - LP gain at 25 MHz, AC, trimmed
     - at most -26
     - -34.0
     - -33.2
     - -32.5
     - dB
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - f0 step to the neighbouring codes, trimmed
     - at most 1.0
     - 0.632
     - 0.796
     - 1.004
     - %
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - codes spare below the trimmed code
     - at least 4
     - 4
     - 29
     - 61
     -
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - codes spare above the trimmed code
     - at least 4
     - 2
     - 34
     - 59
     -
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - f0 at code 0
     -
     - 5.220
     - 6.479
     - 8.112
     - MHz
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - f0 at code 63
     -
     - 3.167
     - 3.937
     - 4.933
     - MHz
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - code bits wrong after VDD rises with VDDD at 0 V
     - 0
     - 0
     - 0
     - 0
     -
     - 3 corners, 9 crossings
     - powerup, crossings
     - extracted CFOA
   * - LP settling after an f0 code write, PD low
     - at most 1 (tt)
     - 0.310
     - 0.310
     - 0.310
     - us
     - tt only
     - code_write
     - extracted CFOA
   * - LP gain at 1 MHz, transient
     - -0.5 to +0.5
     - -0.09
     - 0.01
     - 0.11
     - dB
     - 3 corners
     - tran
     - extracted CFOA
   * - LP gain at 25 MHz, transient
     - at most -26 (tt)
     - -38.3
     - -33.3
     - -28.2
     - dB
     - 3 corners
     - tran
     - extracted CFOA
   * - LP HD3, 0.6 Vpp at 500 kHz
     - at most -55 (stretch, tt)
     - -78.9
     - -78.9
     - -78.9
     - dBc
     - tt only
     - hd3
     - extracted CFOA
   * - CFOA bandwidth at gain 2, 4 kOhm feedback
     - at least 60
     - 146.3
     - 181.8
     - 225.5
     - MHz
     - 3 corners
     - cfoa_gain2
     - extracted CFOA
   * - CFOA peaking at gain 2
     - at most 2
     - 0
     - 0
     - 0.05
     - dB
     - 3 corners
     - cfoa_gain2
     - extracted CFOA
   * - drawn CFOA cell alone, bandwidth at gain 2
     - at least 60
     - 146.3
     - 181.8
     - 225.5
     - MHz
     - 3 corners
     - cfoa_cell_gain2
     - drawn CFOA cell, extracted
   * - wake, LP within 1% of its step
     - at most 1
     - 0.554
     - 0.620
     - 0.737
     - us
     - 3 corners, 9 crossings
     - wake, crossings
     - extracted CFOA
   * - active supply current
     - at most 4 (tt)
     - 2.20
     - 3.06
     - 4.26
     - mA
     - 3 corners
     - supply
     - extracted CFOA
   * - PD supply current, IN at VREF
     - at most 1000
     - 0.59
     - 0.87
     - 9.15
     - nA
     - 3 corners
     - supply
     - extracted CFOA
   * - PD supply current, IN at VSS
     -
     - 0.67
     - 0.89
     - 12.13
     - nA
     - 3 corners
     - supply
     - extracted CFOA
   * - PD supply current, IN at VDD
     -
     - 0.10
     - 0.10
     - 6.70
     - nA
     - 3 corners
     - supply
     - extracted CFOA
   * - supply current after a 10 us ramp over forced start
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - 1.000
     -
     - 3 corners, 9 crossings
     - startup, crossings
     - extracted CFOA
   * - start-up injector current once running
     - at most 200
     - 0
     - 0
     - 0
     - nA
     - 3 corners, 9 crossings
     - startup, crossings
     - extracted CFOA
   * - LP DC offset, IN at VREF
     - -80 to +80
     - -97.7
     - 7.9
     - 90.8
     - mV
     - 3 corners, 30 samples, 9 crossings
     - filter_dc, crossings
     - extracted CFOA
   * - BP DC offset
     -
     - -106.2
     - 1.3
     - 108.2
     - mV
     - 3 corners, 30 samples, 9 crossings
     - filter_dc, crossings
     - extracted CFOA
   * - HP DC offset
     -
     - -114.4
     - -0.2
     - 113.2
     - mV
     - 3 corners, 30 samples, 9 crossings
     - filter_dc, crossings
     - extracted CFOA
   * - BR DC offset
     -
     - -80.8
     - -8.0
     - 101.4
     - mV
     - 3 corners, 30 samples, 9 crossings
     - filter_dc, crossings
     - extracted CFOA
   * - LP DC offset after the offset trim
     - -10 to +10
     - -3.9
     - 0
     - 3.5
     - mV
     - 3 corners, 30 samples, 9 crossings
     - offset, crossings
     - extracted CFOA
   * - BR DC offset after the offset trim
     - -10 to +10
     - -2.7
     - 0.7
     - 2.6
     - mV
     - 3 corners, 30 samples, 9 crossings
     - offset, crossings
     - extracted CFOA
   * - BP DC offset after the offset trim
     -
     - -105.3
     - 1.5
     - 107.6
     - mV
     - 3 corners, 30 samples, 9 crossings
     - offset, crossings
     - extracted CFOA
   * - HP DC offset after the offset trim
     -
     - -112.2
     - 0.1
     - 111.8
     - mV
     - 3 corners, 30 samples, 9 crossings
     - offset, crossings
     - extracted CFOA
   * - LP offset step, one code
     -
     - 6.82
     - 7.56
     - 8.69
     - mV
     - 3 corners, 30 samples, 9 crossings
     - offset, crossings
     - extracted CFOA
   * - BR offset step, one code
     -
     - 5.14
     - 5.52
     - 6.25
     - mV
     - 3 corners, 30 samples, 9 crossings
     - offset, crossings
     - extracted CFOA
   * - LP feedthrough from IN in PD, 0.3 V at 2 MHz
     - at most -60
     - -118.4
     - -118.1
     - -117.9
     - dB
     - 3 corners
     - pd_outputs
     - extracted CFOA
   * - HP feedthrough from IN in PD
     - at most -60
     - -117.2
     - -117.2
     - -117.0
     - dB
     - 3 corners
     - pd_outputs
     - extracted CFOA
   * - LP pin impedance in PD at 2 MHz
     - at least 100
     - 718
     - 718
     - 731
     - kOhm
     - 3 corners
     - pd_outputs
     - extracted CFOA
   * - HP pin impedance in PD at 2 MHz
     - at least 100
     - 705
     - 708
     - 731
     - kOhm
     - 3 corners
     - pd_outputs
     - extracted CFOA
   * - PD gate-stress violations
     - 0
     - 0
     - 0
     - 0
     -
     - 3 corners
     - pd_stress
     - extracted CFOA
   * - CFOA Y to X offset
     - -10 to +10
     - -115.4
     - -3.2
     - 109.6
     - mV
     - 3 corners, 9 crossings
     - cfoa_dc, crossings
     - schematic CFOA
   * - CFOA X branch current
     - 75 to 250
     - 90.1
     - 132.1
     - 189.5
     - uA
     - 3 corners, 9 crossings
     - cfoa_dc, crossings
     - schematic CFOA
   * - CFOA Rx over an R1 replica
     - 0.095 to 0.115
     - 0.100
     - 0.107
     - 0.114
     -
     - 3 corners, 9 crossings
     - cfoa_dc, crossings
     - schematic CFOA
   * - CFOA Y shifter margin, Y at VREF + 200 mV
     - at least 50
     - 178
     - 426
     - 678
     - mV
     - 3 corners, 9 crossings
     - cfoa_dc, crossings
     - schematic CFOA
   * - CFOA NMOS X device margin, Y at VREF + 200 mV
     - at least 50
     - 46
     - 319
     - 587
     - mV
     - 3 corners, 9 crossings
     - cfoa_dc, crossings
     - schematic CFOA
   * - trim register testbench failures
     - 0
     - 0
     - 0
     - 0
     -
     - one run
     - logic
     - RTL in Icarus
   * - trim register outputs unknown after reset or a frame
     - 0
     - 0
     - 0
     - 0
     -
     - one run
     - logic
     - RTL and final netlist in Icarus
   * - trim register set-up slack, slow corner, 5% derate
     - at least 0
     - 2.94
     - 2.94
     - 2.94
     - ns
     - one run
     - flow
     - routed register, stock flow
   * - trim register hold slack, slow corner
     - at least 0
     - 0.37
     - 0.37
     - 0.37
     - ns
     - one run
     - flow
     - routed register, stock flow
   * - trim register set-up slack, fast corner
     - at least 0
     - 4.02
     - 4.02
     - 4.02
     - ns
     - one run
     - flow
     - routed register, stock flow
   * - trim register hold slack, fast corner
     - at least 0
     - 0.12
     - 0.12
     - 0.12
     - ns
     - one run
     - flow
     - routed register, stock flow
   * - trim register routing violations
     - 0
     - 0
     - 0
     - 0
     -
     - one run
     - flow
     - routed register, stock flow
   * - f0 move written over SCK, SDI and CSB, against the AC search
     - -0.3 to +0.3 (tt)
     - -0.19
     - -0.19
     - -0.19
     - %
     - tt only
     - macro
     - extracted CFOA with the RTL in Icarus
   * - LP move written over the serial port, against the offset search
     - -2 to +2 (tt)
     - 0
     - 0
     - 0
     - mV
     - tt only
     - macro
     - extracted CFOA with the RTL in Icarus
   * - BR move written over the serial port, against the offset search
     - -2 to +2 (tt)
     - 0
     - 0
     - 0
     - mV
     - tt only
     - macro
     - extracted CFOA with the RTL in Icarus
   * - wrong code bits at the switch gates after the writes
     - 0 (tt)
     - 0
     - 0
     - 0
     -
     - tt only
     - macro
     - extracted CFOA with the RTL in Icarus
   * - wrong SDO bits in the read-back frame
     - 0 (tt)
     - 0
     - 0
     - 0
     -
     - tt only
     - macro
     - extracted CFOA with the RTL in Icarus
   * - LP difference, model against transistors, 0.1 to 10 MHz
     - at most 0.5
     - 0.040
     - 0.054
     - 0.074
     - dB
     - 3 corners
     - model
     - model against extracted CFOA
