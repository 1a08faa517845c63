.subckt leed_tia VDDA VSS SUMP SUMN OUTP OUTN VCM IBO OFF ENA
xota VDDA VSS SUMP SUMN OUTP OUTN VCM IBO OFF ENA leed_ota
xfeedback SUMP SUMN OUTP OUTN VSS leed_feedback
.ends leed_tia
