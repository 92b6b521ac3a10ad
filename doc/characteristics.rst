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
     - 4.905
     - 4.993
     - 5.091
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0, not normalised
     -
     - 4.015
     - 4.993
     - 6.259
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - Q
     - 0.62 to 0.85
     - 0.692
     - 0.699
     - 0.710
     -
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - BP peak gain into 10 kOhm
     -
     - -0.67
     - -0.49
     - -0.34
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch depth
     - at least 26
     - 43.1
     - 46.7
     - 59.1
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch against the BP peak frequency
     - -2 to +2
     - -1.46
     - -1.13
     - -0.79
     - %
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - the same with VREF at 0 Ohm
     - -2 to +2
     - -1.69
     - -1.29
     - -0.96
     - %
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch depth with VREF at 0 Ohm
     - at least 26
     - 35.4
     - 36.5
     - 37.6
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0_norm with VREF at 0 Ohm
     - 4.7 to 5.3
     - 4.889
     - 4.974
     - 5.071
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0_norm without output loads
     - 4.7 to 5.3
     - 4.903
     - 4.991
     - 5.089
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - Q without output loads
     - 0.62 to 0.85
     - 0.692
     - 0.699
     - 0.711
     -
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - HP gain above the input, 1 pF
     -
     - 0.20
     - 0.37
     - 0.54
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - f0_norm, 5 pF and 10 kOhm on every output
     - 4.7 to 5.3
     - 4.801
     - 4.886
     - 4.971
     - MHz
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - Q, 5 pF
     - 0.62 to 0.85
     - 0.728
     - 0.736
     - 0.748
     -
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch depth, 5 pF
     - at least 26
     - 43.3
     - 46.9
     - 59.3
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - notch against the BP peak, 5 pF
     - -2 to +2
     - 0.63
     - 1.04
     - 1.44
     - %
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - HP gain above the input, 5 pF
     - at most 2
     - -0.62
     - -0.52
     - -0.43
     - dB
     - 3 corners, 30 samples, 9 crossings
     - filter_ac, crossings
     - extracted CFOA
   * - LP gain at 1 MHz, transient
     - -0.5 to +0.5
     - -0.09
     - 0.02
     - 0.11
     - dB
     - 3 corners
     - tran
     - extracted CFOA
   * - LP gain at 25 MHz, transient
     - at most -26 (tt)
     - -38.9
     - -33.6
     - -28.3
     - dB
     - 3 corners
     - tran
     - extracted CFOA
   * - LP HD3, 0.6 Vpp at 500 kHz
     - at most -55 (stretch, tt)
     - -79.3
     - -79.3
     - -79.3
     - dBc
     - tt only
     - hd3
     - extracted CFOA
   * - CFOA bandwidth at gain 2, 4 kOhm feedback
     - at least 60
     - 142.6
     - 178.0
     - 222.6
     - MHz
     - 3 corners
     - cfoa_gain2
     - extracted CFOA
   * - CFOA peaking at gain 2
     - at most 2
     - 0
     - 0
     - 0
     - dB
     - 3 corners
     - cfoa_gain2
     - extracted CFOA
   * - drawn CFOA cell alone, bandwidth at gain 2
     - at least 60
     - 142.6
     - 178.0
     - 222.6
     - MHz
     - 3 corners
     - cfoa_cell_gain2
     - drawn CFOA cell, extracted
   * - wake, LP within 1% of its step
     - at most 1
     - 0.262
     - 0.326
     - 0.465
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
     - 0.98
     - 7.64
     - nA
     - 3 corners
     - supply
     - extracted CFOA
   * - PD supply current, IN at VSS
     -
     - 0.65
     - 0.94
     - 10.32
     - nA
     - 3 corners
     - supply
     - extracted CFOA
   * - PD supply current, IN at VDD
     -
     - 0.28
     - 0.31
     - 5.14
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
     - -76.9
     - 7.9
     - 118.8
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
     - -79.8
     - -8.0
     - 47.7
     - mV
     - 3 corners, 30 samples, 9 crossings
     - filter_dc, crossings
     - extracted CFOA
   * - LP feedthrough from IN in PD, 0.3 V at 2 MHz
     - at most -60
     - -118.4
     - -118.2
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
     - 959
     - 959
     - 970
     - kOhm
     - 3 corners
     - pd_outputs
     - extracted CFOA
   * - HP pin impedance in PD at 2 MHz
     - at least 100
     - 904
     - 930
     - 970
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
   * - LP difference, model against transistors, 0.1 to 10 MHz
     - at most 0.5
     - 0.055
     - 0.068
     - 0.087
     - dB
     - 3 corners
     - model
     - model against extracted CFOA
