# written by tests/cases/make_opamp_boxes.py --block opamp_fc --seed 3
# boxes drawn by layout/opamp_fc.py with KLayout 0.30.8 on ihp-sg13g2

[[case]]
name = "committed"
width_um = 76.2
height_um = 39.68

[case.params]
w1 = 15.91
l1 = 1.2
w9 = 5.64
l9 = 1.95
w11 = 9.68
l11 = 0.23
w13 = 15.29
l13 = 0.27
w15 = 2.01
l15 = 3.0
w20 = 3.4
l20 = 1.7
w21 = 0.65
l21 = 1.75
w8 = 2.1
l8 = 1.7
n7 = 4
w6 = 1.69
n6 = 4
l6 = 0.18
cc = 21.2
rz = 22.7

[[case]]
name = "hand"
width_um = 76.39
height_um = 39.29

[case.params]
w1 = 4.89
l1 = 1.0
w9 = 11.62
l9 = 2.0
w11 = 18.86
l11 = 0.5
w13 = 3.6
l13 = 0.5
w15 = 1.76
l15 = 2.0
w20 = 3.38
l20 = 2.0
w21 = 0.37
l21 = 2.0
w8 = 3.06
l8 = 3.0
n7 = 4
w6 = 3.92
n6 = 4
l6 = 0.5
cc = 24.3
rz = 23.7

[[case]]
name = "sample-001"
width_um = 93.03
height_um = 50.28

[case.params]
w1 = 5.87
l1 = 3.95
w9 = 3.17
l9 = 1.45
w11 = 19.91
l11 = 0.29
w13 = 12.9
l13 = 0.16
w15 = 10.1
l15 = 1.1
w20 = 3.12
l20 = 1.75
w21 = 1.28
l21 = 3.3
w8 = 6.03
l8 = 4.0
n7 = 10
w6 = 4.56
n6 = 12
l6 = 0.32
cc = 17.9
rz = 9.7

[[case]]
name = "sample-002"
error = "ERROR: ValueError: M9: a track at 34.75 um misses the strip from 34.76 to 35.57 um"

[case.params]
w1 = 11.71
l1 = 2.95
w9 = 0.81
l9 = 2.4
w11 = 3.12
l11 = 0.53
w13 = 12.6
l13 = 0.23
w15 = 6.66
l15 = 2.75
w20 = 0.45
l20 = 2.0
w21 = 2.72
l21 = 2.75
w8 = 7.81
l8 = 3.2
n7 = 9
w6 = 7.95
n6 = 14
l6 = 0.86
cc = 23.3
rz = 8.8

[[case]]
name = "sample-003"
error = "ERROR: ValueError: M9: a track at 39.48 um misses the strip from 39.63 to 40.86 um"

[case.params]
w1 = 8.48
l1 = 1.1
w9 = 1.23
l9 = 0.7
w11 = 20.77
l11 = 0.68
w13 = 5.78
l13 = 1.24
w15 = 6.66
l15 = 1.6
w20 = 2.89
l20 = 2.75
w21 = 3.23
l21 = 2.5
w8 = 5.96
l8 = 3.1
n7 = 6
w6 = 3.94
n6 = 12
l6 = 0.16
cc = 19.1
rz = 10.3

[[case]]
name = "sample-004"
width_um = 67.2
height_um = 52.5

[case.params]
w1 = 15.3
l1 = 2.55
w9 = 11.59
l9 = 2.1
w11 = 23.81
l11 = 0.39
w13 = 15.11
l13 = 0.67
w15 = 5.96
l15 = 1.2
w20 = 0.93
l20 = 0.7
w21 = 2.76
l21 = 3.35
w8 = 1.4
l8 = 2.7
n7 = 4
w6 = 4.7
n6 = 16
l6 = 0.32
cc = 12.5
rz = 17.0

[[case]]
name = "sample-005"
width_um = 74.5
height_um = 38.09

[case.params]
w1 = 9.74
l1 = 3.15
w9 = 2.93
l9 = 0.4
w11 = 2.34
l11 = 1.09
w13 = 15.21
l13 = 0.97
w15 = 11.78
l15 = 1.15
w20 = 2.88
l20 = 1.8
w21 = 0.48
l21 = 2.25
w8 = 0.57
l8 = 0.95
n7 = 4
w6 = 6.64
n6 = 10
l6 = 0.17
cc = 17.0
rz = 22.8

[[case]]
name = "sample-006"
width_um = 79.47
height_um = 35.95

[case.params]
w1 = 6.97
l1 = 2.15
w9 = 3.69
l9 = 2.5
w11 = 2.23
l11 = 0.99
w13 = 6.92
l13 = 1.05
w15 = 3.33
l15 = 1.5
w20 = 2.22
l20 = 3.2
w21 = 2.96
l21 = 2.75
w8 = 7.09
l8 = 1.15
n7 = 7
w6 = 4.91
n6 = 12
l6 = 0.43
cc = 19.7
rz = 24.3

[[case]]
name = "sample-007"
error = "ERROR: ValueError: M15: a track at 14.29 um misses the strip from 14.20 to 15.11 um"

[case.params]
w1 = 6.28
l1 = 3.8
w9 = 6.7
l9 = 2.05
w11 = 14.38
l11 = 0.15
w13 = 9.0
l13 = 0.93
w15 = 0.91
l15 = 1.5
w20 = 3.45
l20 = 1.15
w21 = 0.6
l21 = 2.4
w8 = 5.27
l8 = 2.75
n7 = 8
w6 = 6.73
n6 = 13
l6 = 0.48
cc = 30.8
rz = 27.0

[[case]]
name = "sample-008"
error = "ERROR: ValueError: M9: a track at 25.24 um misses the strip from 25.13 to 26.06 um"

[case.params]
w1 = 1.45
l1 = 0.85
w9 = 0.93
l9 = 1.45
w11 = 10.78
l11 = 1.29
w13 = 6.61
l13 = 0.94
w15 = 4.13
l15 = 1.45
w20 = 1.24
l20 = 2.3
w21 = 2.19
l21 = 1.95
w8 = 3.57
l8 = 2.9
n7 = 4
w6 = 0.77
n6 = 11
l6 = 1.0
cc = 30.8
rz = 8.7

[[case]]
name = "sample-009"
width_um = 98.26
height_um = 36.84

[case.params]
w1 = 7.34
l1 = 3.7
w9 = 5.05
l9 = 2.35
w11 = 11.53
l11 = 0.74
w13 = 7.21
l13 = 0.6
w15 = 9.41
l15 = 2.35
w20 = 3.87
l20 = 0.9
w21 = 0.82
l21 = 2.35
w8 = 3.91
l8 = 1.9
n7 = 10
w6 = 2.23
n6 = 3
l6 = 0.56
cc = 30.9
rz = 13.1

[[case]]
name = "sample-010"
width_um = 87.78
height_um = 45.57

[case.params]
w1 = 12.64
l1 = 3.35
w9 = 6.04
l9 = 1.0
w11 = 5.45
l11 = 0.21
w13 = 11.34
l13 = 0.61
w15 = 6.95
l15 = 2.85
w20 = 3.24
l20 = 1.45
w21 = 1.72
l21 = 2.45
w8 = 7.07
l8 = 1.0
n7 = 8
w6 = 6.53
n6 = 4
l6 = 0.66
cc = 19.4
rz = 28.5

[[case]]
name = "sample-011"
width_um = 80.3
height_um = 45.01

[case.params]
w1 = 6.55
l1 = 3.45
w9 = 7.59
l9 = 2.3
w11 = 17.57
l11 = 0.87
w13 = 9.09
l13 = 1.17
w15 = 1.22
l15 = 1.6
w20 = 1.09
l20 = 1.55
w21 = 0.32
l21 = 3.35
w8 = 6.87
l8 = 3.75
n7 = 9
w6 = 6.22
n6 = 16
l6 = 0.41
cc = 12.8
rz = 25.3

[[case]]
name = "sample-012"
width_um = 88.98
height_um = 44.05

[case.params]
w1 = 14.57
l1 = 3.8
w9 = 6.41
l9 = 2.0
w11 = 14.47
l11 = 0.71
w13 = 1.89
l13 = 0.86
w15 = 2.95
l15 = 2.85
w20 = 1.55
l20 = 0.55
w21 = 0.47
l21 = 3.55
w8 = 2.53
l8 = 3.25
n7 = 3
w6 = 0.63
n6 = 9
l6 = 0.28
cc = 16.3
rz = 27.7

[[case]]
name = "sample-013"
error = "ERROR: ValueError: M9: a track at 38.91 um misses the strip from 38.83 to 39.73 um"

[case.params]
w1 = 7.14
l1 = 2.0
w9 = 0.9
l9 = 1.95
w11 = 22.49
l11 = 1.18
w13 = 1.59
l13 = 0.42
w15 = 7.49
l15 = 0.7
w20 = 1.59
l20 = 3.75
w21 = 2.74
l21 = 0.65
w8 = 4.1
l8 = 1.9
n7 = 6
w6 = 1.75
n6 = 10
l6 = 0.28
cc = 16.3
rz = 14.2

[[case]]
name = "sample-014"
error = "ERROR: ValueError: M9: a track at 36.33 um misses the strip from 36.50 to 37.15 um"

[case.params]
w1 = 6.6
l1 = 1.3
w9 = 0.65
l9 = 1.85
w11 = 23.88
l11 = 1.15
w13 = 1.52
l13 = 0.82
w15 = 5.58
l15 = 1.15
w20 = 3.46
l20 = 3.65
w21 = 2.96
l21 = 3.0
w8 = 1.02
l8 = 3.5
n7 = 8
w6 = 0.51
n6 = 15
l6 = 0.2
cc = 31.8
rz = 8.4

[[case]]
name = "sample-015"
error = "ERROR: ValueError: M9: a track at 40.31 um misses the strip from 40.17 to 41.69 um"

[case.params]
w1 = 1.94
l1 = 1.25
w9 = 1.52
l9 = 0.5
w11 = 20.27
l11 = 0.21
w13 = 15.09
l13 = 0.35
w15 = 11.05
l15 = 1.9
w20 = 2.8
l20 = 2.3
w21 = 1.1
l21 = 2.3
w8 = 1.23
l8 = 2.7
n7 = 9
w6 = 7.12
n6 = 8
l6 = 0.88
cc = 19.7
rz = 20.4

[[case]]
name = "sample-016"
width_um = 90.85
height_um = 43.2

[case.params]
w1 = 6.42
l1 = 1.7
w9 = 7.23
l9 = 1.65
w11 = 5.56
l11 = 0.45
w13 = 11.87
l13 = 0.13
w15 = 8.28
l15 = 2.8
w20 = 0.7
l20 = 3.9
w21 = 1.21
l21 = 0.55
w8 = 4.32
l8 = 3.4
n7 = 9
w6 = 7.01
n6 = 14
l6 = 0.18
cc = 27.9
rz = 24.0

[[case]]
name = "sample-151"
width_um = 73.7
height_um = 46.42

[case.params]
w1 = 9.52
l1 = 2.7
w9 = 7.96
l9 = 1.05
w11 = 23.92
l11 = 1.15
w13 = 2.03
l13 = 1.17
w15 = 8.18
l15 = 0.9
w20 = 1.41
l20 = 2.75
w21 = 2.72
l21 = 1.55
w8 = 0.5
l8 = 2.85
n7 = 8
w6 = 0.93
n6 = 14
l6 = 0.2
cc = 20.7
rz = 18.3

[[case]]
name = "sample-125"
width_um = 67.11
height_um = 47.64

[case.params]
w1 = 7.08
l1 = 1.1
w9 = 5.23
l9 = 1.75
w11 = 23.84
l11 = 1.36
w13 = 3.82
l13 = 0.4
w15 = 8.26
l15 = 2.55
w20 = 2.83
l20 = 1.65
w21 = 3.93
l21 = 3.1
w8 = 3.55
l8 = 0.6
n7 = 7
w6 = 7.44
n6 = 14
l6 = 0.5
cc = 13.8
rz = 9.0

[[case]]
name = "sample-198"
width_um = 78.33
height_um = 51.33

[case.params]
w1 = 2.01
l1 = 0.6
w9 = 4.15
l9 = 0.35
w11 = 23.82
l11 = 0.88
w13 = 3.67
l13 = 0.34
w15 = 9.21
l15 = 2.15
w20 = 0.65
l20 = 2.25
w21 = 2.9
l21 = 2.9
w8 = 6.31
l8 = 3.3
n7 = 10
w6 = 6.04
n6 = 7
l6 = 0.82
cc = 13.0
rz = 24.9

[[case]]
name = "sample-108"
width_um = 91.95
height_um = 41.02

[case.params]
w1 = 2.18
l1 = 3.45
w9 = 8.75
l9 = 2.95
w11 = 1.41
l11 = 0.33
w13 = 5.96
l13 = 1.2
w15 = 6.75
l15 = 1.45
w20 = 0.93
l20 = 0.35
w21 = 1.22
l21 = 0.9
w8 = 4.67
l8 = 0.75
n7 = 9
w6 = 7.55
n6 = 16
l6 = 0.67
cc = 31.4
rz = 14.7

[[case]]
name = "sample-061"
width_um = 81.67
height_um = 46.08

[case.params]
w1 = 2.89
l1 = 3.45
w9 = 11.56
l9 = 2.15
w11 = 18.57
l11 = 0.96
w13 = 3.49
l13 = 0.68
w15 = 7.11
l15 = 1.75
w20 = 2.89
l20 = 3.9
w21 = 2.21
l21 = 2.3
w8 = 6.55
l8 = 2.75
n7 = 8
w6 = 7.57
n6 = 15
l6 = 0.56
cc = 19.3
rz = 17.2

[[case]]
name = "sample-168"
width_um = 91.66
height_um = 51.62

[case.params]
w1 = 14.68
l1 = 3.25
w9 = 9.55
l9 = 2.35
w11 = 16.07
l11 = 1.06
w13 = 7.48
l13 = 0.55
w15 = 1.29
l15 = 1.5
w20 = 2.71
l20 = 2.2
w21 = 2.28
l21 = 3.75
w8 = 7.48
l8 = 0.95
n7 = 5
w6 = 6.62
n6 = 16
l6 = 0.7
cc = 30.8
rz = 4.6

[[case]]
name = "sample-100"
width_um = 86.97
height_um = 35.51

[case.params]
w1 = 3.23
l1 = 1.05
w9 = 2.25
l9 = 0.9
w11 = 4.77
l11 = 0.84
w13 = 2.2
l13 = 0.98
w15 = 1.08
l15 = 2.85
w20 = 1.37
l20 = 0.6
w21 = 3.96
l21 = 3.1
w8 = 0.88
l8 = 1.25
n7 = 6
w6 = 3.84
n6 = 13
l6 = 0.69
cc = 31.0
rz = 17.5

[[case]]
name = "sample-024"
width_um = 81.05
height_um = 31.31

[case.params]
w1 = 6.29
l1 = 1.35
w9 = 4.33
l9 = 2.25
w11 = 2.0
l11 = 0.78
w13 = 3.97
l13 = 0.24
w15 = 6.91
l15 = 0.85
w20 = 2.46
l20 = 0.85
w21 = 0.73
l21 = 1.05
w8 = 1.44
l8 = 2.15
n7 = 7
w6 = 0.86
n6 = 7
l6 = 0.7
cc = 26.8
rz = 19.2

[[case]]
name = "sample-169"
width_um = 87.73
height_um = 34.32

[case.params]
w1 = 2.52
l1 = 1.55
w9 = 6.52
l9 = 1.0
w11 = 6.31
l11 = 0.87
w13 = 3.47
l13 = 0.91
w15 = 4.31
l15 = 2.7
w20 = 3.37
l20 = 2.1
w21 = 3.52
l21 = 2.6
w8 = 4.14
l8 = 0.9
n7 = 8
w6 = 2.21
n6 = 8
l6 = 0.53
cc = 30.3
rz = 16.2
