# Steering G_s low from body effect

With R_S at 3.4 kOhm and a 72 um pair, G_s came out at 160 uS at tt against the 200 uS target. The pair's sources sit about 0.3 V above the substrate, so g_mb is 0.22 of g_m and the source sees R_S (1 + g_mb/g_m) rather than R_S. We cut R_S to 3.0 kOhm and widened the pair to 96 um (gm/ID near 22 at 24 uA). G_s at balance is now 160-202 uS over the corners, lowest at ss_hot. The lower R_S also gives back stack headroom, so the driven device keeps 0.29 V of V_DS at ss_hot.
