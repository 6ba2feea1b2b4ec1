# G_m derivative at the sweep ends

The first G_m curve used numpy's gradient with its default one-sided first-order differences at the two ends of the sweep. On 4 uA tanh(v / 0.6 V) with 1 mV steps, the test's reference, it was 0.15% high at +-1 V and so failed a 0.1% tolerance. Second-order differences at the ends (edge_order=2) bring it within the tolerance everywhere.
