"""Hdl21 generators, one per block: wfg (oscillator), bias, clkgen, doubler, pump (top)."""
