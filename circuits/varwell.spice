.subckt varwell wellp welln vtune
* SPREADING RESISTANCE OF THE VARACTOR WELLS
* The kit's model has no n-well path, Magic extracts capacitance only and the kit has no n-well
* resistor device, so this part of the drawn varactor is modelled here, outside the drawn core.
* As drawn, each finger reaches the tap below its row over 0.39 um and the tap above over
* 0.75 um (the gate contacts sit there), plus half its width distributed, on a 0.79 um pitch:
* 0.705 and 1.16 squares in parallel, 0.438 for each of the 150 fingers of a side, at the
* corner's sheet resistance and temperature coefficients.
RWP wellp vtune {sw_rnw * 0.438 / 150} tc1=1.483e-3 tc2=7.824e-6
RWN welln vtune {sw_rnw * 0.438 / 150} tc1=1.483e-3 tc2=7.824e-6
.ends varwell
