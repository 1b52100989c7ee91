.subckt cascade inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vbn vdd vss
xm1a o1n inp s1 vss sg13_lv_nmos w=48.000u l=0.13u ng=24
xm1b o1p inn s1 vss sg13_lv_nmos w=48.000u l=0.13u ng=24
xr1a vdd o1n vss rsil w=0.5u l=20.779u
xr1b vdd o1p vss rsil w=0.5u l=20.779u
xt1 s1 vbn vss vss sg13_lv_nmos w=276u l=0.5u ng=69
xcn1a inp o1p cap_cmim w=2.817u l=2.817u
xcn1b inn o1n cap_cmim w=2.817u l=2.817u
* stage 1: W=48.00 I=1725uA R=291 If=0
xm2a o2n o1p s2 vss sg13_lv_nmos w=40.000u l=0.13u ng=20
xm2b o2p o1n s2 vss sg13_lv_nmos w=40.000u l=0.13u ng=20
xr2a vdd o2n vss rsil w=0.5u l=24.615u
xr2b vdd o2p vss rsil w=0.5u l=24.615u
xt2 s2 vbn vss vss sg13_lv_nmos w=232u l=0.5u ng=58
xf2a o2p o3p f2 vss sg13_lv_nmos w=7.000u l=0.13u ng=7
xf2b o2n o3n f2 vss sg13_lv_nmos w=7.000u l=0.13u ng=7
xtf2 f2 vbn vss vss sg13_lv_nmos w=28u l=0.5u ng=7
xcn2a o1p o2p cap_cmim w=2.572u l=2.572u
xcn2b o1n o2n cap_cmim w=2.572u l=2.572u
* stage 2: W=40.00 I=1450uA R=345 If=175.0
xm3a o3n o2p s3 vss sg13_lv_nmos w=34.000u l=0.13u ng=17
xm3b o3p o2n s3 vss sg13_lv_nmos w=34.000u l=0.13u ng=17
xr3a vdd o3n vss rsil w=0.5u l=32.653u
xr3b vdd o3p vss rsil w=0.5u l=32.653u
xt3 s3 vbn vss vss sg13_lv_nmos w=196u l=0.5u ng=49
xcn3a o2p o3p cap_cmim w=2.371u l=2.371u
xcn3b o2n o3n cap_cmim w=2.371u l=2.371u
* stage 3: W=34.00 I=1225uA R=457 If=0
xm4a o4n o3p s4 vss sg13_lv_nmos w=28.000u l=0.13u ng=14
xm4b o4p o3n s4 vss sg13_lv_nmos w=28.000u l=0.13u ng=14
xr4a vdd o4n vss rsil w=0.5u l=35.556u
xr4b vdd o4p vss rsil w=0.5u l=35.556u
xt4 s4 vbn vss vss sg13_lv_nmos w=160u l=0.5u ng=40
xf4a o4p o5p f4 vss sg13_lv_nmos w=5.000u l=0.13u ng=5
xf4b o4n o5n f4 vss sg13_lv_nmos w=5.000u l=0.13u ng=5
xtf4 f4 vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=5
xcn4a o3p o4p cap_cmim w=2.152u l=2.152u
xcn4b o3n o4n cap_cmim w=2.152u l=2.152u
* stage 4: W=28.00 I=1000uA R=498 If=125.0
xm5a o5n o4p s5 vss sg13_lv_nmos w=24.000u l=0.13u ng=12
xm5b o5p o4n s5 vss sg13_lv_nmos w=24.000u l=0.13u ng=12
xr5a vdd o5n vss rsil w=0.5u l=45.714u
xr5b vdd o5p vss rsil w=0.5u l=45.714u
xt5 s5 vbn vss vss sg13_lv_nmos w=140u l=0.5u ng=35
xcn5a o4p o5p cap_cmim w=1.992u l=1.992u
xcn5b o4n o5n cap_cmim w=1.992u l=1.992u
* stage 5: W=24.00 I=875uA R=640 If=0
xm6a o6n o5p s6 vss sg13_lv_nmos w=20.000u l=0.13u ng=10
xm6b o6p o5n s6 vss sg13_lv_nmos w=20.000u l=0.13u ng=10
xr6a vdd o6n vss rsil w=0.5u l=55.172u
xr6b vdd o6p vss rsil w=0.5u l=55.172u
xt6 s6 vbn vss vss sg13_lv_nmos w=116u l=0.5u ng=29
xcn6a o5p o6p cap_cmim w=1.818u l=1.818u
xcn6b o5n o6n cap_cmim w=1.818u l=1.818u
* stage 6: W=20.00 I=725uA R=772 If=0
.ends cascade
