.subckt leed_ota VDDA VSS INP INN OUTP OUTN VCM IBO OFF ENA
Xcore VDDA VSS INP INN OUTP OUTN cms VCM IBO OFF ENA leed_ota_core
Xsense OUTP OUTN cms VSS leed_ota_sense
.ends leed_ota
