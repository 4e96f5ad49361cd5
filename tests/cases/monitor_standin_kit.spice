* stand-in for the kit buffer in the monitor bench's sequencing test
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
Eb Y VSS A VSS 1
.ends BUFx2_ASAP7_75t_R
