# A LEF pin moved off its shape: every RECT of PIN A of MACRO spblc_x1 moved 1.0 um in x in a copy of
# views/tide_step.lef. The comparison with the LEF written from the fresh layouts must name that macro alone.
cell: spblc_x1
pin: A
dx_um: 1.0
