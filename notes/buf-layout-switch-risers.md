# Power-down switch riser on an OUT riser

In the first draw of the buffer's power-down switches, the PMOS for gate_p stood second in the line right of P2 and dropped its drain in Metal3 to gate_p's middle track. Drawing.save() refused a Metal3 short between gate_p and OUT at (33.23, 29.73). The risers of xmn_out climb from N1 to OUT's track at the top of the middle channel, so they reach above the gate_p track, and the new riser from P2 met one of them. Only the mirror switch, the first in the line, now drops into the middle channel, where no N1 riser stands. The gate_p switch is the last in the line and runs in Metal2 straight across to the gate_p spine.
