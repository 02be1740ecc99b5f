* Cascode-gate window: an ideal source on the power stage's cascode bias
*
* make casc-window writes these lines into copies of the swing and P1dB
* benches, after the chain. The source holds casc_bias at vcasc behind the
* transmission-gate switch and the gate's decoupling, so the drive's pump
* through the cascode's gate-drain capacitance and the switch's damping stay
* as drawn. The generator's PMOS source still pushes its 0.75 mA into the
* node; the ideal source takes what the divider and XMCG do not.
VWINDOW xdut.xpa.casc_bias 0 {vcasc}
