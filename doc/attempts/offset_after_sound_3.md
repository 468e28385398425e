# Offset after sound, attempt 3: settle mode merged with the supply revision

The mode merged with the supply revision, its sensing sections returned to the filtered vbf (commits ebc6e24 to a5d6dc5). With NMOS holds gated by run_l, the supply rejection fell from -57.5 to -41.0 dB at slow_cold (`signoff sim signoff/micpreamp.toml supply --samples 0`). With PMOS holds gated by run_h it stayed at -57.5 dB, but the end state found no operating point in the noise bench at slow_cold. The Verilog-A model fitted on the transistors with the elements' linear range gave -122.5 to +125.2 mV at slow_cold and -83.6 to +83.6 mV at typical (bench settle). The mode was taken out of the product.
