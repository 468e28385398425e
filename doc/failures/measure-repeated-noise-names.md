# Repeated vector names in noise raw files

## What was seen

A `.noise` run on one sg13_hv_nmos and one rppd (deck `probe_mos.sp` in the measurement run folder) wrote a noise1 plot in which `onoise_n.x1.xm1.nsg13_hv_nmos_flicker` appears twice. spicelib 1.6.4 stopped on the binary file with `ValueError: field 'onoise_n.x1.xm1.nsg13_hv_nmos_flicker' occurs more than once`.

## Cause

The PSP model of the PDK declares two noise sources with the same name, and ngspice writes each under that name. spicelib builds a numpy record type keyed by vector name, so a binary file cannot be read. For an ascii file it keeps one trace per name, so the second column overwrites the first without an error.

## Fix

`measure/rawfile.py` renames the second and later copies to `NAME#2`, `NAME#3` before any data is read, so every column keeps its own vector. This touches spicelib's internal trace list, and the reader stops with a clear error if a later spicelib version changes it. The repeated vectors are partial contributions of one device, so `measure.snr` counts them only when the device total is not in the same group.
