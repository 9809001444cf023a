* 100 fF charged from VVDD through a switch in periods 0 and 2, and discharged to ground at the
* start and in the second half of every period
VVDD VDD 0 1.2
SCHARGE VDD TOP CHARGE 0 swhand
SDISCHARGE TOP 0 DISCHARGE 0 swhand
CLOAD TOP 0 100f
VCHARGE CHARGE 0 PULSE(0 1.2 0.5n 50p 50p 3.9n 20n)
VDISCHARGE DISCHARGE 0 PULSE(1.2 0 0.4n 50p 50p 5n 10n)
.model swhand sw vt=0.6 vh=0.1 ron=1k roff=1e13
