* run at tt, 1.9 V, 27 C
.param vdd=1.9
.param tone_dbm=-10
.param tone_emf={sqrt(8*50*10**((tone_dbm-30)/10))}
.end
