* the IP's digital outputs: 10 fF each
Clpass pass 0 10f
Cldone done 0 10f
Cls0 sig0 0 10f
Cls1 sig1 0 10f
Cls2 sig2 0 10f
Cls3 sig3 0 10f
Cls4 sig4 0 10f
