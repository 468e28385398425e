# Offset after sound, attempt 2: eight sections and a stronger timer copy

The PGA's element lengthened to eight sections, ten times the timer current copied into the sinks, then half the sensing nodes' current (commits b4d6b67, 0fedbec, 944e68a). The settle check gave -7.3 and -26.0 mV at typical (0fedbec) and +2.0 and -116.4 mV at slow_cold (944e68a). The calibrated gain at typical read -0.537 dB while the mode ran in the calibration bench's window, against 0.5 dB (failure note on the settle mode's calibrated gain in the bench's window).
