# Q1's emitter and base as drawn at b267ff1, for the record that compares the
# check with the counts of the review of the drawn core. The emitter row bars
# are left out: they add under 0.1 ohm.
[[path]]
name = "q1_emitter"
current = "q1_emitter"
cuts_ohm = 0.3
metal_ohm = 0.2

[[path.segment]]
layer = "TopMetal1"
box = [58.3, 93.83, 87.0, 95.47]
along = "x"
share = 1.0

[[path.segment]]
layer = "TopVia1"
box = [86.0, 93.65, 88.0, 95.65]
share = 1.0

[[path.segment]]
layer = "Via4"
box = [86.0, 93.65, 88.0, 95.65]
share = 1.0

[[path.segment]]
layer = "Metal4"
box = [86.18, 94.65, 87.82, 97.53]
along = "y"
share = 0.5
repeat = [1, 2, 0.0, -2.88]

[[path.segment]]
layer = "Metal4"
box = [86.18, 97.53, 87.82, 104.19]
along = "y"
share = 0.25
repeat = [1, 2, 0.0, -12.42]

[[path.segment]]
layer = "Via3"
box = [86.4, 84.51, 87.6, 85.71]
share = 0.25
repeat = [1, 2, 0.0, 12.42]

[[path.segment]]
layer = "Via3"
box = [86.4, 91.17, 87.6, 92.37]
share = 0.25
repeat = [1, 2, 0.0, 12.42]

[[path.segment]]
layer = "Via2"
box = [66.3, 84.71, 67.1, 85.51]
share = 0.03125
repeat = [8, 2, 5.8, 12.42]

[[path.segment]]
layer = "Via2"
box = [66.3, 91.37, 67.1, 92.17]
share = 0.03125
repeat = [8, 2, 5.8, 12.42]

[[path.segment]]
layer = "Via1"
box = [66.3, 84.31, 67.1, 85.91]
share = 0.03125
repeat = [8, 2, 5.8, 12.42]

[[path.segment]]
layer = "Via1"
box = [66.3, 90.97, 67.1, 92.57]
share = 0.03125
repeat = [8, 2, 5.8, 12.42]

[[path]]
name = "q1_base"
current = "q1_base"
cuts_ohm = 0.6
metal_ohm = 0.4

[[path.segment]]
layer = "TopMetal1"
box = [86.18, 74.15, 87.82, 77.83]
along = "y"
share = 1.0

[[path.segment]]
layer = "TopVia1"
box = [86.0, 77.65, 88.0, 79.65]
share = 1.0

[[path.segment]]
layer = "Via4"
box = [86.0, 77.65, 88.0, 79.65]
share = 1.0

[[path.segment]]
layer = "Via3"
box = [86.0, 77.65, 88.0, 79.65]
share = 1.0

[[path.segment]]
layer = "Via2"
box = [86.0, 77.65, 88.0, 79.65]
share = 1.0

[[path.segment]]
layer = "Metal2"
box = [87.0, 78.15, 112.5, 79.15]
along = "x"
share = 0.5
repeat = [2, 1, -25.5, 0.0]

[[path.segment]]
layer = "Metal2"
box = [112.5, 78.15, 113.5, 94.15]
along = "y"
share = 0.5
repeat = [2, 1, -52.0, 0.0]

[[path.segment]]
layer = "Metal2"
box = [109.0, 94.15, 113.5, 95.15]
along = "x"
share = 0.5
repeat = [2, 1, -48.5, 0.0]

[[path.segment]]
layer = "Via1"
box = [109.0, 83.15, 109.7, 106.15]
share = 0.5
repeat = [2, 1, -44.7, 0.0]
