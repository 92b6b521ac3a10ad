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
     - 4.902
     - 4.963
     - 5.036
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0, not normalised
     -
     - 4.018
     - 4.963
     - 6.251
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - Q
     - 0.62 to 0.85
     - 0.691
     - 0.700
     - 0.709
     -
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - BP peak gain into 10 kOhm
     -
     - -0.70
     - -0.50
     - -0.36
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch depth
     - at least 26
     - 40.1
     - 47.8
     - 59.3
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch against the BP peak frequency
     - -2 to +2
     - -1.37
     - -0.81
     - -0.02
     - %
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - the same with VREF at 0 Ohm
     - -2 to +2
     - -1.64
     - -1.09
     - -0.30
     - %
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch depth with VREF at 0 Ohm
     - at least 26
     - 34.3
     - 36.8
     - 37.6
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0_norm with VREF at 0 Ohm
     - 4.7 to 5.3
     - 4.889
     - 4.950
     - 5.018
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0_norm without output loads
     - 4.7 to 5.3
     - 4.900
     - 4.961
     - 5.034
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - Q without output loads
     - 0.62 to 0.85
     - 0.691
     - 0.700
     - 0.710
     -
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - HP gain above the input, 1 pF
     -
     - 0.15
     - 0.29
     - 0.52
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0_norm, 5 pF and 10 kOhm on every output
     - 4.7 to 5.3
     - 4.796
     - 4.858
     - 4.945
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - Q, 5 pF
     - 0.62 to 0.85
     - 0.728
     - 0.737
     - 0.748
     -
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch depth, 5 pF
     - at least 26
     - 40.3
     - 48.0
     - 59.4
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch against the BP peak, 5 pF
     - -2 to +2
     - 0.76
     - 1.34
     - 2.10
     - %
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - HP gain above the input, 5 pF
     - at most 2
     - -0.71
     - -0.59
     - -0.47
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0 at the trimmed code
     - 4.95 to 5.05
     - 4.984
     - 5.002
     - 5.017
     - MHz
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - trimmed code
     -
     - 4
     - 28
     - 61
     -
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - Q at the trimmed code
     - 0.62 to 0.85
     - 0.697
     - 0.700
     - 0.701
     -
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - notch depth at the trimmed code
     - at least 26
     - 38.7
     - 48.1
     - 54.7
     - dB
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - notch against the BP peak, trimmed
     - -2 to +2
     - -1.74
     - -0.83
     - -0.45
     - %
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - LP gain at 25 MHz, AC, trimmed
     - at most -26
     - -34.1
     - -33.4
     - -32.5
     - dB
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - f0 step to the neighbouring codes, trimmed
     - at most 1.0
     - 0.632
     - 0.801
     - 1.004
     - %
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - codes spare below the trimmed code
     - at least 4
     - 4
     - 28
     - 61
     -
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - codes spare above the trimmed code
     - at least 4
     - 2
     - 35
     - 59
     -
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - f0 at code 0
     -
     - 5.220
     - 6.437
     - 8.112
     - MHz
     - 3 corners, 9 crossings
     - trim, crossings
     - extracted CFOA
   * - f0 at code 63
     -
     - 3.167
     - 3.915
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
     - 0.311
     - 0.311
     - 0.311
     - us
     - tt only
     - code_write
     - extracted CFOA
   * - LP gain at 1 MHz, transient
     - -0.5 to +0.5
     - -0.15
     - -0.03
     - 0.07
     - dB
     - 3 corners
     - tran
     - extracted CFOA
   * - LP gain at 25 MHz, transient
     - at most -26 (tt)
     - -39.0
     - -33.7
     - -28.5
     - dB
     - 3 corners
     - tran
     - extracted CFOA
   * - LP HD3, 0.6 Vpp at 500 kHz
     - at most -55 (stretch, tt)
     - -79.4
     - -79.4
     - -79.4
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
     - 0.555
     - 0.622
     - 0.741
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
     - 10.32
     - nA
     - 3 corners
     - supply
     - extracted CFOA
   * - PD supply current, IN at VSS
     -
     - 0.66
     - 0.95
     - 17.39
     - nA
     - 3 corners
     - supply
     - extracted CFOA
   * - PD supply current, IN at VDD
     -
     - 0
     - 0.13
     - 7.35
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
     - -91.8
     - 7.8
     - 89.1
     - mV
     - 3 corners, 30 samples, 9 crossings
     - filter_dc, crossings
     - extracted CFOA
   * - BP DC offset
     -
     - -106.2
     - 1.4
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
     - -87.3
     - -8.0
     - 99.2
     - mV
     - 3 corners, 30 samples, 9 crossings
     - filter_dc, crossings
     - extracted CFOA
   * - LP DC offset after the offset trim
     - -10 to +10
     - -3.9
     - 0
     - 3.9
     - mV
     - 3 corners, 30 samples, 9 crossings
     - offset, crossings
     - extracted CFOA
   * - BR DC offset after the offset trim
     - -10 to +10
     - -2.5
     - 0.8
     - 2.7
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
     - 6.81
     - 7.55
     - 8.68
     - mV
     - 3 corners, 30 samples, 9 crossings
     - offset, crossings
     - extracted CFOA
   * - BR offset step, one code
     -
     - 5.17
     - 5.55
     - 6.28
     - mV
     - 3 corners, 30 samples, 9 crossings
     - offset, crossings
     - extracted CFOA
   * - LP feedthrough from IN in PD, 0.3 V at 2 MHz
     - at most -60
     - -116.4
     - -116.1
     - -115.9
     - dB
     - 3 corners
     - pd_outputs
     - extracted CFOA
   * - HP feedthrough from IN in PD
     - at most -60
     - -116.1
     - -116.1
     - -115.8
     - dB
     - 3 corners
     - pd_outputs
     - extracted CFOA
   * - LP pin impedance in PD at 2 MHz
     - at least 100
     - 717
     - 717
     - 731
     - kOhm
     - 3 corners
     - pd_outputs
     - extracted CFOA
   * - HP pin impedance in PD at 2 MHz
     - at least 100
     - 705
     - 708
     - 732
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
   * - all-pass ripple at BR with AP high, 0.1 to 10 MHz, into 1 pF and 10 kOhm
     - at most 0.5
     - 0.26
     - 0.30
     - 0.32
     - dB
     - 3 corners
     - filter_modes
     - extracted CFOA
   * - all-pass phase at the BP peak against the ideal
     - -10 to +10
     - -12.8
     - -11.8
     - -11.1
     - deg
     - 3 corners
     - filter_modes
     - extracted CFOA
   * - f0_norm in transimpedance mode, IIN to BP
     - 4.7 to 5.3
     - 4.894
     - 4.894
     - 4.906
     - MHz
     - 3 corners
     - filter_modes
     - extracted CFOA
   * - Q in transimpedance mode
     - 0.62 to 0.85
     - 0.688
     - 0.690
     - 0.692
     -
     - 3 corners
     - filter_modes
     - extracted CFOA
   * - LP transimpedance against r
     - -0.5 to +0.5
     - -0.06
     - 0.04
     - 0.13
     - dB
     - 3 corners
     - filter_modes
     - extracted CFOA
   * - current-mode notch depth, IOUT against IIN
     - at least 26
     - 35.0
     - 35.4
     - 36.2
     - dB
     - 3 corners
     - filter_modes
     - extracted CFOA
   * - current gain against r/(r + 2 Rx)
     - -0.5 to +0.5
     - -0.23
     - -0.21
     - -0.19
     - dB
     - 3 corners
     - filter_modes
     - extracted CFOA
   * - transconductance against 1/(r + 2 Rx)
     - -0.5 to +0.5
     - -0.29
     - -0.26
     - -0.23
     - dB
     - 3 corners
     - filter_modes
     - extracted CFOA
   * - current-mode all-pass ripple, 0.1 to 10 MHz
     - at most 0.5
     - 0.38
     - 0.41
     - 0.41
     - dB
     - 3 corners
     - filter_modes
     - extracted CFOA
   * - IIN impedance at 1 MHz
     - at most 100
     - 22.9
     - 27.7
     - 37.4
     - Ohm
     - 3 corners
     - filter_modes
     - extracted CFOA
   * - IOUT impedance at 1 MHz
     - at least 100
     - 337
     - 350
     - 362
     - kOhm
     - 3 corners
     - filter_modes
     - extracted CFOA
   * - IOUT DC current held at VREF, reset offset codes
     -
     - -1.97
     - -1.87
     - -0.92
     - uA
     - 3 corners
     - filter_modes
     - extracted CFOA
   * - settling after a select pin toggles, slowest edge
     - at most 1
     - 0.118
     - 0.138
     - 0.162
     - us
     - 3 corners
     - mode_settle
     - extracted CFOA
   * - PD supply current, AP, IMODE and OMODE high
     - at most 1000
     - 1.38
     - 1.76
     - 11.77
     - nA
     - 3 corners
     - supply
     - extracted CFOA
   * - IN gate on-resistance, VREF +-0.3 V
     - at most 40
     - 18.9
     - 22.1
     - 29.9
     - Ohm
     - 3 corners
     - modesw
     - mode-select cell alone
   * - feedback gate on-resistance, VREF +-0.3 V
     - at most 40
     - 20.1
     - 23.4
     - 29.8
     - Ohm
     - 3 corners
     - modesw
     - mode-select cell alone
   * - LP difference, model against transistors, 0.1 to 10 MHz
     - at most 0.5
     - 0.041
     - 0.055
     - 0.076
     - dB
     - 3 corners
     - model
     - model against extracted CFOA
