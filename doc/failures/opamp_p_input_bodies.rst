opamp_p input pair with its bodies on the tail
==============================================

The first cut of opamp_p labelled its input pair as having the bodies tied to the common source, while the instances had them on VDD. The bodies were moved to the tail node to match the label. In opamp_p_range at ff, 125 C, 1.62 V the input range then started at 0.45 V, and the open-loop gain at a 0.30 V input fell to 64.7 dB.

Without body effect the pair's threshold is lower, so at 125 C the tail sits only about 0.25 V above the input. The pair's drains are held one NMOS gate-source voltage above VSS by the mirror, so at low inputs the pair runs out of source-drain voltage and its output resistance collapses. The VOFF follower works at 0.30 V and cannot accept this.

The bodies are back on VDD and the label was corrected. The same run then gives an input range from 0.25 V, and from 0.15 V with the later sizes.
