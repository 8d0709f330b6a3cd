# newton_fallbacks, attempt 3

Change: a conductance floor at every high-impedance amplifier output, in a
diagnostic copy of the tt netlist (not committed): reg_amp OUT (four
amplifiers), bias_gen BG and VCM, bias_ok's KN, the conveyor's GN, G, GP
and X, sign_swap VCAS, CMPI and V_G, each to a rail through 10 Mohm, then
1 Mohm, then 100 kohm. On a seven-transistor test loop (an OTA driving a
PMOS pass device into 12 uA) one such floor at the OTA output made Newton
converge in 13 to 81 iterations.

Figure: the whole core fell back to gmin stepping with every floor value
(2275, 2826 and 597 iterations). Floors at every node of the conveyor alone
failed too, while one at its PD node alone converged in 96 iterations, so
the effect is not systematic.

Run: the newton bench's deck at tt, code 127, zero input, with the patched
netlists, outside the repository.
