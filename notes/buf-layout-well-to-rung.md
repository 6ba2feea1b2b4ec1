# Buffer VDD well too close to the substrate rung

The first DRC of the drawn buffer found one NW.f1 error. The substrate rung over the NMOS rows sat 0.60 um below the VDD well, where an n-well must keep 0.62 um from a substrate tie inside ThickGateOx (0.24 um under NW.f applies to thin oxide only). layout/buf.py now leaves 0.8 um between the rung and the well.
