# CACE-style datasheet (format 5.2), exported from specs/ by `python -m pumpclk cells cace`
# (src/pumpclk/cace.py); do not edit: the rows' limits live in specs/.
name: trimdac
description: 'IB4 trim DAC: IB4 = ITUNE x (63 + code)/95, 6 bits, a multiplying current DAC of identical pfet units'
PDK: sky130A
cace_format: 5.2
authorship:
  designer: fourphase-pump-clock
  creation_date: '2026-12-17'
  license: Apache 2.0
paths:
  root: ..
  netlist: build/netlist
  layout: build/gds
  documentation: reports
pins:
  VDD:
    description: Supply
    direction: inout
    type: power
    Vmin: 1.62
    Vmax: 1.98
  VSS:
    description: Ground (substrate)
    direction: inout
    type: ground
    Vmin: 0
    Vmax: 0
  EN:
    description: 'Enable, CMOS level; low: every branch off'
    direction: input
    type: digital
    Vmin: VSS
    Vmax: VDD
  ITUNE:
    description: Tuning current, into the pin
    direction: input
    type: signal
    Vmin: VSS
    Vmax: VDD
  NT:
    description: ITUNE's diode line (for the pump's soft start)
    direction: output
    type: signal
    Vmin: VSS
    Vmax: VDD
  IB4:
    description: Integrator current, into the pin (wfg); out of the pin (trimdac)
    direction: inout
    type: signal
    Vmin: VSS
    Vmax: VDD
  TRIM0:
    description: Trim code bit 0 (TRIM0 the LSB), CMOS level
    direction: input
    type: digital
    Vmin: VSS
    Vmax: VDD
  TRIM1:
    description: Trim code bit 1 (TRIM0 the LSB), CMOS level
    direction: input
    type: digital
    Vmin: VSS
    Vmax: VDD
  TRIM2:
    description: Trim code bit 2 (TRIM0 the LSB), CMOS level
    direction: input
    type: digital
    Vmin: VSS
    Vmax: VDD
  TRIM3:
    description: Trim code bit 3 (TRIM0 the LSB), CMOS level
    direction: input
    type: digital
    Vmin: VSS
    Vmax: VDD
  TRIM4:
    description: Trim code bit 4 (TRIM0 the LSB), CMOS level
    direction: input
    type: digital
    Vmin: VSS
    Vmax: VDD
  TRIM5:
    description: Trim code bit 5 (TRIM0 the LSB), CMOS level
    direction: input
    type: digital
    Vmin: VSS
    Vmax: VDD
default_conditions:
  corner:
    display: Corner
    description: the kit's process (and R/C) corner
    typical: tt
    enumerate:
    - tt
    - ss
    - ff
    - sf
    - fs
    - hh
    - ll
    - hl
    - lh
  temperature:
    display: Temperature
    unit: C
    minimum: -40
    typical: 27
    maximum: 125
  vdd:
    display: VDD
    unit: V
    minimum: 1.62
    typical: 1.8
    maximum: 1.98
signoff_conditions:
  corner:
    enumerate:
    - ff
    - fs
    - hh
    - hl
    - lh
    - ll
    - sf
    - ss
    - tt
  temperature:
    enumerate:
    - -40.0
    - 27.0
    - 125.0
  vdd:
    enumerate:
    - 1.62
    - 1.8
    - 1.98
  points:
    description: the (corner, temperature, vdd) triples run, of the sets above
    enumerate:
    - tt -40 1.62
    - tt -40 1.8
    - tt -40 1.98
    - tt 27 1.62
    - tt 27 1.8
    - tt 27 1.98
    - tt 125 1.62
    - tt 125 1.8
    - tt 125 1.98
    - ss -40 1.62
    - ss -40 1.8
    - ss -40 1.98
    - ss 27 1.62
    - ss 27 1.8
    - ss 27 1.98
    - ss 125 1.62
    - ss 125 1.8
    - ss 125 1.98
    - ff -40 1.62
    - ff -40 1.8
    - ff -40 1.98
    - ff 27 1.62
    - ff 27 1.8
    - ff 27 1.98
    - ff 125 1.62
    - ff 125 1.8
    - ff 125 1.98
    - sf -40 1.62
    - sf -40 1.8
    - sf -40 1.98
    - sf 27 1.62
    - sf 27 1.8
    - sf 27 1.98
    - sf 125 1.62
    - sf 125 1.8
    - sf 125 1.98
    - fs -40 1.62
    - fs -40 1.8
    - fs -40 1.98
    - fs 27 1.62
    - fs 27 1.8
    - fs 27 1.98
    - fs 125 1.62
    - fs 125 1.8
    - fs 125 1.98
    - hh 27 1.8
    - ll 27 1.8
    - hl 27 1.8
    - lh 27 1.8
    - hh -40 1.62
    - hh -40 1.98
    - hh 125 1.62
    - hh 125 1.98
    - ll -40 1.62
    - ll -40 1.98
    - ll 125 1.62
    - ll 125 1.98
    - hl -40 1.62
    - hl -40 1.98
    - hl 125 1.62
    - hl 125 1.98
    - lh -40 1.62
    - lh -40 1.98
    - lh 125 1.62
    - lh 125 1.98
  mismatch_seeds:
    minimum: 1
    maximum: 50
parameters:
  dac_dnl:
    display: dac_dnl
    description: Largest differential non-linearity over the 63 code steps
    unit: LSB
    spec:
      trimdac_dc__dnl_max:
        display: dac_dnl
        description: Largest differential non-linearity over the 63 code steps
        unit: LSB
        typical:
          value: any
        minimum:
          value: -0.5
          fail: true
        maximum:
          value: 0.5
          fail: true
    tool:
      ngspice:
        template:
        - benches/trimdac_dc.spice
        format: ascii
        variables:
        - dnl_max
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - pex
    conditions:
      corner:
        enumerate:
        - ff
        - ss
        - tt
      temperature:
        enumerate:
        - -40.0
        - 27.0
        - 125.0
      vdd:
        enumerate:
        - 1.62
        - 1.8
        - 1.98
      points:
        description: the (corner, temperature, vdd) triples run, of the sets above
        enumerate:
        - tt 27 1.8
        - ss 125 1.62
        - ff -40 1.98
      mismatch_seeds:
        minimum: 1
        maximum: 8
  dac_inl:
    display: dac_inl
    description: Largest integral non-linearity (end-point line)
    unit: LSB
    spec:
      trimdac_dc__inl_max:
        display: dac_inl
        description: Largest integral non-linearity (end-point line)
        unit: LSB
        typical:
          value: any
        minimum:
          value: -0.5
          fail: true
        maximum:
          value: 0.5
          fail: true
    tool:
      ngspice:
        template:
        - benches/trimdac_dc.spice
        format: ascii
        variables:
        - inl_max
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - pex
    conditions:
      corner:
        enumerate:
        - ff
        - ss
        - tt
      temperature:
        enumerate:
        - -40.0
        - 27.0
        - 125.0
      vdd:
        enumerate:
        - 1.62
        - 1.8
        - 1.98
      points:
        description: the (corner, temperature, vdd) triples run, of the sets above
        enumerate:
        - tt 27 1.8
        - ss 125 1.62
        - ff -40 1.98
      mismatch_seeds:
        minimum: 1
        maximum: 8
  dac_monotonic:
    display: dac_monotonic
    description: Smallest code step
    unit: LSB
    spec:
      trimdac_dc__step_min:
        display: dac_monotonic
        description: Smallest code step
        unit: LSB
        typical:
          value: any
        minimum:
          value: 0.0
          fail: true
          calculation: minimum
          limit: above
    tool:
      ngspice:
        template:
        - benches/trimdac_dc.spice
        format: ascii
        variables:
        - step_min
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - pex
    conditions:
      corner:
        enumerate:
        - ff
        - ss
        - tt
      temperature:
        enumerate:
        - -40.0
        - 27.0
        - 125.0
      vdd:
        enumerate:
        - 1.62
        - 1.8
        - 1.98
      points:
        description: the (corner, temperature, vdd) triples run, of the sets above
        enumerate:
        - tt 27 1.8
        - ss 125 1.62
        - ff -40 1.98
      mismatch_seeds:
        minimum: 1
        maximum: 8
  dac_range:
    display: dac_range
    description: G(63)/G(0), the trim range as a ratio (designed 126/63 = 2)
    unit: ratio
    spec:
      trimdac_dc__range:
        display: dac_range
        description: G(63)/G(0), the trim range as a ratio (designed 126/63 = 2)
        unit: ratio
        typical:
          value: any
        minimum:
          value: 1.9
          fail: true
        maximum:
          value: 2.1
          fail: true
    tool:
      ngspice:
        template:
        - benches/trimdac_dc.spice
        format: ascii
        variables:
        - range
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - pex
    conditions:
      corner:
        enumerate:
        - ff
        - ss
        - tt
      temperature:
        enumerate:
        - -40.0
        - 27.0
        - 125.0
      vdd:
        enumerate:
        - 1.62
        - 1.8
        - 1.98
      points:
        description: the (corner, temperature, vdd) triples run, of the sets above
        enumerate:
        - tt 27 1.8
        - ss 125 1.62
        - ff -40 1.98
      mismatch_seeds:
        minimum: 1
        maximum: 8
  dac_gain_mid:
    display: dac_gain_mid
    description: IB4/ITUNE at the mid code 32 (designed 95/95 = 1)
    unit: ratio
    spec:
      trimdac_dc__gain_mid:
        display: dac_gain_mid
        description: IB4/ITUNE at the mid code 32 (designed 95/95 = 1)
        unit: ratio
        typical:
          value: any
        minimum:
          value: 0.97
          fail: true
        maximum:
          value: 1.05
          fail: true
    tool:
      ngspice:
        template:
        - benches/trimdac_dc.spice
        format: ascii
        variables:
        - gain_mid
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - pex
    conditions:
      corner:
        enumerate:
        - ff
        - ss
        - tt
      temperature:
        enumerate:
        - -40.0
        - 27.0
        - 125.0
      vdd:
        enumerate:
        - 1.62
        - 1.8
        - 1.98
      points:
        description: the (corner, temperature, vdd) triples run, of the sets above
        enumerate:
        - tt 27 1.8
        - ss 125 1.62
        - ff -40 1.98
      mismatch_seeds:
        minimum: 1
        maximum: 8
  dac_current:
    display: dac_current
    description: Supply current of the DAC at the top code (IB4 included), ITUNE at the 2 MHz setting
    unit: uA
    spec:
      trimdac_dc__idd_max:
        display: dac_current
        description: Supply current of the DAC at the top code (IB4 included), ITUNE at the 2 MHz setting
        unit: uA
        typical:
          value: any
        maximum:
          value: 10.0
          fail: true
          calculation: maximum
          limit: below
    tool:
      ngspice:
        template:
        - benches/trimdac_dc.spice
        format: ascii
        variables:
        - idd_max
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - pex
    conditions:
      corner:
        enumerate:
        - ff
        - ss
        - tt
      temperature:
        enumerate:
        - -40.0
        - 27.0
        - 125.0
      vdd:
        enumerate:
        - 1.62
        - 1.8
        - 1.98
      points:
        description: the (corner, temperature, vdd) triples run, of the sets above
        enumerate:
        - tt 27 1.8
        - ss 125 1.62
        - ff -40 1.98
      mismatch_seeds:
        minimum: 1
        maximum: 8
  dac_area:
    display: dac_area
    description: Bounding box of the layout of `trimdac` alone
    unit: mm2
    spec:
      layout__area_mm2:
        display: dac_area
        description: Bounding box of the layout of `trimdac` alone
        unit: mm2
        typical:
          value: any
        maximum:
          value: 0.011
          fail: true
    tool:
      klayout_area:
        measured_by: src/pumpclk/layout/build.py (KLayout; Magic's bounding box as method B)
    netlist_source:
    - pex
    conditions:
      corner:
        enumerate:
        - ff
        - ss
        - tt
      temperature:
        enumerate:
        - -40.0
        - 27.0
        - 125.0
      vdd:
        enumerate:
        - 1.62
        - 1.8
        - 1.98
      points:
        description: the (corner, temperature, vdd) triples run, of the sets above
        enumerate:
        - tt 27 1.8
        - ss 125 1.62
        - ff -40 1.98
      mismatch_seeds:
        minimum: 1
        maximum: 8
