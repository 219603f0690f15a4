* gain core: three stages, each followed by a level shifter
.subckt la_core vdd vss inp inn outp outn xp xn vbn vbl vbs
xs1 vdd vss inp inn s1p s1n xp xn vbn vbl vbs ch_stage
xf1 vdd vss s1p s1n f1p f1n vbn ls_follower
xs2 vdd vss f1p f1n s2p s2n x2p x2n vbn vbl vbn ch_stage
xf2 vdd vss s2p s2n f2p f2n vbn ls_follower
xs3 vdd vss f2p f2n s3p s3n x3p x3n vbn vbl vbn ch_stage
xf3 vdd vss s3p s3n outp outn vbn ls_follower
.ends
