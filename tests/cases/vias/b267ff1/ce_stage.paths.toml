# Q2's emitter as drawn at b267ff1: the two four-cut stacks on either side of
# RE, for the record that compares the check with the review of the drawn core
[[path]]
name = "q2_emitter"
current = "q2_emitter"
cuts_ohm = 0.5
metal_ohm = 0.5

[[path.segment]]
layer = "Via3"
box = [-1.0, -8.8, 1.0, -8.2]
share = 1.0

[[path.segment]]
layer = "Via2"
box = [-1.0, -8.8, 1.0, -8.2]
share = 1.0

[[path.segment]]
layer = "Via1"
box = [-1.0, -8.8, 1.0, -8.2]
share = 1.0

[[path.segment]]
layer = "Via1"
box = [-1.0, -11.4, 1.0, -10.8]
share = 1.0

[[path.segment]]
layer = "Via2"
box = [-1.0, -11.4, 1.0, -10.8]
share = 1.0
