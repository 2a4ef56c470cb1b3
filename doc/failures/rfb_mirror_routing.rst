Unequal node capacitance with mirrored routing
==============================================

In the first routing of the feedback network the n half was the p half mirrored about the array's vertical centre line. Both halves then kept their input and summing buses in the top routing channel on four different tracks. ``signoff extract signoff/rfb.toml rfb`` matched the schematic, but the extracted capacitance to avss differed between the halves: 19.8 fF on sump against 23.2 fF on sumn, and 10.0 fF on inp against 29.0 fF on inn.

Cause. A mirror about a vertical line keeps top and bottom, so the two halves cannot share a track. The outer bus ran beside the substrate ring, and the stubs of the outer buses crossed more tracks than those of the inner ones.

Fix. The n half is now the p half turned 180 degrees about the array centre. Its buses take the same track numbers in the bottom channel, its wires are exact copies, and Cf n is a turned copy of Cf p. The same extraction gives 35.4 fF to avss on both summing nodes, 13.3 fF on both inputs, 18.2 fF on both feedback ends and equal coupling between every pair of corresponding nets.
