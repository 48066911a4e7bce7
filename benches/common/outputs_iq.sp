* the pair's digital outputs: 10 fF each
Clpass pass 0 10f
Cldone done 0 10f
Cls0 sig0 0 10f
Cls1 sig1 0 10f
Cls2 sig2 0 10f
Cls3 sig3 0 10f
Cls4 sig4 0 10f
Cls5 sig5 0 10f
Cls6 sig6 0 10f
Cls7 sig7 0 10f
Cls8 sig8 0 10f
Cls9 sig9 0 10f
