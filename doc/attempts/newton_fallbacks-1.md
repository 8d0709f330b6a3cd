# newton_fallbacks, attempt 1

Change: a 150 kohm bleed from VCM to VSS in bias_gen (ideal resistor in a
diagnostic copy of the tt netlist, not committed), so that VCM has a DC path
when the VCM regulator's loop is not yet in control.

Figure: bias_gen alone, with its loads as voltage sources, converged by
plain Newton in 26 iterations instead of falling back to gmin stepping. The
whole core still fell back to gmin stepping (2245 iterations).

Run: cold `op` of the whole core at tt, code 127, zero input, the deck of
the newton bench with the patched bias_gen, outside the repository.
