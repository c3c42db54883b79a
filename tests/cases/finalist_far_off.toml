# A far-off ueno_vref: Cc small, MR1 short and Mn7 wide

# Stack

[Mn3]
model = "nfet_01v8"
w = 8.0
l = 6.0
units = 12

[Mn4]
model = "nfet_01v8"
w = 8.0
l = 6.0
units = 2

[Mn5]
model = "nfet_01v8"
w = 8.0
l = 6.0
units = 12

[Mn6]
model = "nfet_01v8"
w = 8.0
l = 6.0
units = 2

[Mn7]
model = "nfet_01v8"
w = 8.0
l = 6.0
units = 6

# PMOS mirrors and their cascodes

[Mp1]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 4

[Mp2]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 2

[Mp3]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 2

[Mp4]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 2

[Mp5]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 2

[Mp8]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 2

[Mq1]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 4

[Mq2]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 2

[Mq3]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 2

[Mq4]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 2

[Mq5]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 2

[Mq8]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 2

# Cascode bias

[Mq9]
model = "pfet_01v8"
w = 0.42
l = 8.0
units = 1

[Mn13]
model = "nfet_01v8"
w = 2.0
l = 8.0
units = 1

# Current source

[Mn1]
model = "nfet_01v8"
w = 2.0
l = 8.0
units = 2

[Mn2]
model = "nfet_01v8"
w = 2.0
l = 8.0
units = 8

[MR1]
model = "nfet_01v8"
w = 1.0
l = 1.0
units = 1
stack = 4

# Error amplifier

[Mp6]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 1

[Mp7]
model = "pfet_01v8"
w = 8.0
l = 1.0
units = 1

[Mn10]
model = "nfet_01v8"
w = 10.0
l = 1.0
units = 4

[Mn11]
model = "nfet_01v8"
w = 10.0
l = 1.0
units = 4

[Mn12]
model = "nfet_01v8"
w = 0.5
l = 8.0
units = 1
stack = 4

# Compensation

[Cc]
model = "cap_mim_m3_1"
w = 2.0
l = 2.0
units = 1

[Mz]
model = "nfet_01v8"
w = 0.42
l = 3.0
units = 1
stack = 8

# Start-up

[Ms1]
model = "pfet_01v8"
w = 0.5
l = 20.0
units = 1
stack = 32

[Ms2]
model = "nfet_01v8"
w = 0.5
l = 20.0
units = 1
stack = 4

[Ms3]
model = "nfet_01v8"
w = 2.0
l = 8.0
units = 2

[Ms4]
model = "nfet_01v8"
w = 0.5
l = 20.0
units = 1
stack = 4

[Ms5]
model = "nfet_01v8"
w = 2.0
l = 1.0
units = 1

[Ck]
model = "cap_mim_m3_1"
w = 20.0
l = 20.0
units = 1
