# Buffer summing stage cascodes out of saturation at ff_hot

In the first sizing the PMOS cascodes of the summing stage ran in triode at ff_hot and 3.0 V (V_SD 0.12 V against 0.18 V needed), and the NMOS sinks kept only 0.04 V above saturation at ss_cold. The top mirror and its cascode must share the output PMOS's own V_SG, which falls to 0.62 V at ff_hot. The PMOS cascode gate came from a W/L = 1/8 diode whose overdrive grows hot, so the top device took most of that voltage and left the cascode none. We made the diode W/L = 1/4, cut the saturation voltage of the NMOS mirror family from 0.25 V to 0.16 V with wider devices, and raised the NMOS cascode gate by about 0.1 V. Over ss and ff, hot and cold, at 3.0 and 3.6 V, with INP at 0.3, 1.0 and 2.5 V, the smallest margin in the summing stage is now 0.08 V (the mirror-side PMOS cascode at ff_hot with INP at 0.3 V).
