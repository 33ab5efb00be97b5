# 84 DC cases run at zero DC on an old ETF view

## Failure

A loop run at ss_hot with chop 0 and emf_dc_mv 2 (`signoff sim signoff/menta.toml loop --corner ss_hot`, drawn core extracted, the other blocks as schematics) wrote a record equal byte for byte to the run at zero DC, and read the same +0.1722 degree.

## Cause

build/etf/menta_etf.spice in that tree predated the emf_dc parameter of menta/etf.py, because signoff runs the benches on the view in build/ and does not rebuild it. ngspice drops an instance parameter that the subcircuit does not declare without a warning, so `emf_dc={emf_dc_mv*1e-3}` on the ETF instance had no effect. CI builds the view with `make etf` before signoff, so its DC cases were not affected.

## Fix

The loop bench command checks, before the deck runs, that the ETF view declares emf_dc on its `.subckt menta_etf` line and fails with "run make etf" otherwise. The view was rebuilt with `make etf`.
