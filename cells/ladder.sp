* Threshold ladder
* Written by scripts/ladder.py, which types out the regular segment string; edit the script.

.subckt ladder vh vl vss

* R_w, 62 short segments so that the heads hold the spread and tempco down
* (1.0 um segments at 0.5 um width give about 648 Ohm, 22% of it in the heads, and
* the count sets the 0.41 V window and centres fcenter_a between ss_hot and ff_cold)
xw1 vh w1 vss rppd w=0.5u l=1.0u b=0
xw2 w1 w2 vss rppd w=0.5u l=1.0u b=0
xw3 w2 w3 vss rppd w=0.5u l=1.0u b=0
xw4 w3 w4 vss rppd w=0.5u l=1.0u b=0
xw5 w4 w5 vss rppd w=0.5u l=1.0u b=0
xw6 w5 w6 vss rppd w=0.5u l=1.0u b=0
xw7 w6 w7 vss rppd w=0.5u l=1.0u b=0
xw8 w7 w8 vss rppd w=0.5u l=1.0u b=0
xw9 w8 w9 vss rppd w=0.5u l=1.0u b=0
xw10 w9 w10 vss rppd w=0.5u l=1.0u b=0
xw11 w10 w11 vss rppd w=0.5u l=1.0u b=0
xw12 w11 w12 vss rppd w=0.5u l=1.0u b=0
xw13 w12 w13 vss rppd w=0.5u l=1.0u b=0
xw14 w13 w14 vss rppd w=0.5u l=1.0u b=0
xw15 w14 w15 vss rppd w=0.5u l=1.0u b=0
xw16 w15 w16 vss rppd w=0.5u l=1.0u b=0
xw17 w16 w17 vss rppd w=0.5u l=1.0u b=0
xw18 w17 w18 vss rppd w=0.5u l=1.0u b=0
xw19 w18 w19 vss rppd w=0.5u l=1.0u b=0
xw20 w19 w20 vss rppd w=0.5u l=1.0u b=0
xw21 w20 w21 vss rppd w=0.5u l=1.0u b=0
xw22 w21 w22 vss rppd w=0.5u l=1.0u b=0
xw23 w22 w23 vss rppd w=0.5u l=1.0u b=0
xw24 w23 w24 vss rppd w=0.5u l=1.0u b=0
xw25 w24 w25 vss rppd w=0.5u l=1.0u b=0
xw26 w25 w26 vss rppd w=0.5u l=1.0u b=0
xw27 w26 w27 vss rppd w=0.5u l=1.0u b=0
xw28 w27 w28 vss rppd w=0.5u l=1.0u b=0
xw29 w28 w29 vss rppd w=0.5u l=1.0u b=0
xw30 w29 w30 vss rppd w=0.5u l=1.0u b=0
xw31 w30 w31 vss rppd w=0.5u l=1.0u b=0
xw32 w31 w32 vss rppd w=0.5u l=1.0u b=0
xw33 w32 w33 vss rppd w=0.5u l=1.0u b=0
xw34 w33 w34 vss rppd w=0.5u l=1.0u b=0
xw35 w34 w35 vss rppd w=0.5u l=1.0u b=0
xw36 w35 w36 vss rppd w=0.5u l=1.0u b=0
xw37 w36 w37 vss rppd w=0.5u l=1.0u b=0
xw38 w37 w38 vss rppd w=0.5u l=1.0u b=0
xw39 w38 w39 vss rppd w=0.5u l=1.0u b=0
xw40 w39 w40 vss rppd w=0.5u l=1.0u b=0
xw41 w40 w41 vss rppd w=0.5u l=1.0u b=0
xw42 w41 w42 vss rppd w=0.5u l=1.0u b=0
xw43 w42 w43 vss rppd w=0.5u l=1.0u b=0
xw44 w43 w44 vss rppd w=0.5u l=1.0u b=0
xw45 w44 w45 vss rppd w=0.5u l=1.0u b=0
xw46 w45 w46 vss rppd w=0.5u l=1.0u b=0
xw47 w46 w47 vss rppd w=0.5u l=1.0u b=0
xw48 w47 w48 vss rppd w=0.5u l=1.0u b=0
xw49 w48 w49 vss rppd w=0.5u l=1.0u b=0
xw50 w49 w50 vss rppd w=0.5u l=1.0u b=0
xw51 w50 w51 vss rppd w=0.5u l=1.0u b=0
xw52 w51 w52 vss rppd w=0.5u l=1.0u b=0
xw53 w52 w53 vss rppd w=0.5u l=1.0u b=0
xw54 w53 w54 vss rppd w=0.5u l=1.0u b=0
xw55 w54 w55 vss rppd w=0.5u l=1.0u b=0
xw56 w55 w56 vss rppd w=0.5u l=1.0u b=0
xw57 w56 w57 vss rppd w=0.5u l=1.0u b=0
xw58 w57 w58 vss rppd w=0.5u l=1.0u b=0
xw59 w58 w59 vss rppd w=0.5u l=1.0u b=0
xw60 w59 w60 vss rppd w=0.5u l=1.0u b=0
xw61 w60 w61 vss rppd w=0.5u l=1.0u b=0
xw62 w61 vl vss rppd w=0.5u l=1.0u b=0

* R_bot, 25 kOhm for V_L = 0.25 V at 10 uA
xrb vl vss vss rppd w=0.5u l=48.9u b=0

* Tap bypass, about 2 pF each
xch vh vss cap_cmim w=36.4u l=36.4u
xcl vl vss cap_cmim w=36.4u l=36.4u

* Estimated wire loads
cw1 vh vss 10f
cw2 vl vss 10f
.ends ladder
