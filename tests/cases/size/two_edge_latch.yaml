# A sensitivity model of a symmetric latch (studies.size.Model) for the pair-step test: one corner, every device's
# Vth sigma 0.01 V; on the rise edge MN1 decides and a longer MP1 helps (dVmin/d ln L -0.15) while a longer MP2
# hurts (+0.06), the fall edge the mirror (MN2, MP2 helps, MP1 hurts). Both edges start at Vmin 0.92 V.
corner: typ
sigma: 0.01
edges:
  rise: {vmin0: 0.92, g: {MN1: 1.0}, hl: {MP1: -0.15, MP2: 0.06}}
  fall: {vmin0: 0.92, g: {MN2: 1.0}, hl: {MP1: 0.06, MP2: -0.15}}
worst: fall            # the Sens the model holds for the corner (its edges: both)
k: 1.0                 # sigma calibration
target: 0.85           # VDDL target, V
z: 2.33                # yield quantile
