# CACE-style datasheet (format 5.2), exported from specs/ by `python -m pumpclk cells cace`
# (src/pumpclk/cace.py); do not edit: the rows' limits live in specs/.
name: wfg
description: OTA Schmitt-trigger + gm-C integrator relaxation oscillator with its symmetry stage (square wave VSQ
  about VDD/2, triangle VTRI), tuned by IB4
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
  IB3:
    description: Square-wave amplitude current, into the pin (Vpp = 2 IB3 R_eff)
    direction: input
    type: signal
    Vmin: VSS
    Vmax: VDD
  IB4:
    description: Integrator current, into the pin (wfg); out of the pin (trimdac)
    direction: inout
    type: signal
    Vmin: VSS
    Vmax: VDD
  VSQ:
    description: Square wave about VDD/2
    direction: output
    type: signal
    Vmin: VSS
    Vmax: VDD
  VTRI:
    description: Triangle
    direction: output
    type: signal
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
  wfg_runs:
    display: wfg_runs
    description: Rising VSQ edges in the bench's window (6 periods of a clock 40 % slower than the sizing's), both
      settings
    unit: edges
    spec:
      wfg_2m__edges:
        display: wfg_runs
        description: Rising VSQ edges in the bench's window (6 periods of a clock 40 % slower than the sizing's),
          both settings
        unit: edges
        typical:
          value: any
        minimum:
          value: 5.0
          fail: true
      wfg_200k__edges:
        display: wfg_runs
        description: Rising VSQ edges in the bench's window (6 periods of a clock 40 % slower than the sizing's),
          both settings
        unit: edges
        typical:
          value: any
        minimum:
          value: 5.0
          fail: true
    tool:
      ngspice:
        template:
        - benches/wfg_osc.spice
        format: ascii
        variables:
        - edges
        - edges
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - rcx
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
  wfg_f_2m:
    display: wfg_f_2m
    description: Clock at the 2 MHz setting, untrimmed, every condition
    unit: MHz
    spec:
      wfg_2m__freq:
        display: wfg_f_2m
        description: Clock at the 2 MHz setting, untrimmed, every condition
        unit: MHz
        typical:
          value: any
        minimum:
          value: 1.5
          fail: true
        maximum:
          value: 2.8
          fail: true
    tool:
      ngspice:
        template:
        - benches/wfg_osc.spice
        format: ascii
        variables:
        - freq
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - rcx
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
  wfg_f_200k:
    display: wfg_f_200k
    description: Clock at the 200 kHz setting, untrimmed, every condition
    unit: kHz
    spec:
      wfg_200k__freq:
        display: wfg_f_200k
        description: Clock at the 200 kHz setting, untrimmed, every condition
        unit: kHz
        typical:
          value: any
        minimum:
          value: 150.0
          fail: true
        maximum:
          value: 280.0
          fail: true
    tool:
      ngspice:
        template:
        - benches/wfg_osc.spice
        format: ascii
        variables:
        - freq
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - rcx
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
  wfg_midpoint:
    display: wfg_midpoint
    description: Square-wave midpoint against VDD/2, both settings and every mismatch seed
    unit: mV
    spec:
      wfg_2m__mid_err:
        display: wfg_midpoint
        description: Square-wave midpoint against VDD/2, both settings and every mismatch seed
        unit: mV
        typical:
          value: any
        minimum:
          value: -20.0
          fail: true
        maximum:
          value: 20.0
          fail: true
      wfg_200k__mid_err:
        display: wfg_midpoint
        description: Square-wave midpoint against VDD/2, both settings and every mismatch seed
        unit: mV
        typical:
          value: any
        minimum:
          value: -20.0
          fail: true
        maximum:
          value: 20.0
          fail: true
      wfg_mc__mid_err:
        display: wfg_midpoint
        description: Square-wave midpoint against VDD/2, both settings and every mismatch seed
        unit: mV
        typical:
          value: any
        minimum:
          value: -20.0
          fail: true
        maximum:
          value: 20.0
          fail: true
    tool:
      ngspice:
        template:
        - benches/wfg_osc.spice
        format: ascii
        variables:
        - mid_err
        - mid_err
        - mid_err
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - rcx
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
  wfg_vpp:
    display: wfg_vpp
    description: Square-wave Vpp against 2*IB3*R_eff (ratio), both settings, tt 27 C 1.8 V (the sizing relation,
      as the pump's vpp_vs_ib3)
    unit: ratio
    spec:
      wfg_2m__vpp_ratio:
        display: wfg_vpp
        description: Square-wave Vpp against 2*IB3*R_eff (ratio), both settings, tt 27 C 1.8 V (the sizing relation,
          as the pump's vpp_vs_ib3)
        unit: ratio
        typical:
          value: any
        minimum:
          value: 0.9
          fail: true
        maximum:
          value: 1.1
          fail: true
      wfg_200k__vpp_ratio:
        display: wfg_vpp
        description: Square-wave Vpp against 2*IB3*R_eff (ratio), both settings, tt 27 C 1.8 V (the sizing relation,
          as the pump's vpp_vs_ib3)
        unit: ratio
        typical:
          value: any
        minimum:
          value: 0.9
          fail: true
        maximum:
          value: 1.1
          fail: true
    tool:
      ngspice:
        template:
        - benches/wfg_osc.spice
        format: ascii
        variables:
        - vpp_ratio
        - vpp_ratio
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - rcx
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
  wfg_duty:
    display: wfg_duty
    description: Square-wave duty cycle, both settings, every condition
    unit: ratio
    spec:
      wfg_2m__duty:
        display: wfg_duty
        description: Square-wave duty cycle, both settings, every condition
        unit: ratio
        typical:
          value: any
        minimum:
          value: 0.4
          fail: true
        maximum:
          value: 0.6
          fail: true
      wfg_200k__duty:
        display: wfg_duty
        description: Square-wave duty cycle, both settings, every condition
        unit: ratio
        typical:
          value: any
        minimum:
          value: 0.4
          fail: true
        maximum:
          value: 0.6
          fail: true
    tool:
      ngspice:
        template:
        - benches/wfg_osc.spice
        format: ascii
        variables:
        - duty
        - duty
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - rcx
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
  wfg_current:
    display: wfg_current
    description: Supply current of the oscillator (IB3 and IB4 not counted), both settings
    unit: uA
    spec:
      wfg_2m__idd:
        display: wfg_current
        description: Supply current of the oscillator (IB3 and IB4 not counted), both settings
        unit: uA
        typical:
          value: any
        maximum:
          value: 70.0
          fail: true
          calculation: maximum
          limit: below
      wfg_200k__idd:
        display: wfg_current
        description: Supply current of the oscillator (IB3 and IB4 not counted), both settings
        unit: uA
        typical:
          value: any
        maximum:
          value: 70.0
          fail: true
          calculation: maximum
          limit: below
    tool:
      ngspice:
        template:
        - benches/wfg_osc.spice
        format: ascii
        variables:
        - idd
        - idd
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
    - rcx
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
  wfg_mc_sigma:
    display: wfg_mc_sigma
    description: Mismatch spread of the 2 MHz clock, standard deviation over the fixed seeds against their mean
      (tt 27 C 1.8 V)
    unit: '%'
    spec:
      wfg_derived__mc_freq_sigma_pct:
        display: wfg_mc_sigma
        description: Mismatch spread of the 2 MHz clock, standard deviation over the fixed seeds against their mean
          (tt 27 C 1.8 V)
        unit: '%'
        typical:
          value: any
        maximum:
          value: 3.0
          fail: true
    tool:
      ngspice:
        template:
        - benches/wfg_osc.spice
        format: ascii
        variables:
        - mc_freq_sigma_pct
        measured_by: src/pumpclk/benches.py, src/pumpclk/trim.py, src/pumpclk/cells.py
    netlist_source:
    - schematic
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
  wfg_area:
    display: wfg_area
    description: Bounding box of the layout of `wfg` alone
    unit: mm2
    spec:
      layout__area_mm2:
        display: wfg_area
        description: Bounding box of the layout of `wfg` alone
        unit: mm2
        typical:
          value: any
        maximum:
          value: 0.0085
          fail: true
    tool:
      klayout_area:
        measured_by: src/pumpclk/layout/build.py (KLayout; Magic's bounding box as method B)
    netlist_source:
    - rcx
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
