* supply, bias current from vdd and static trim pins
.include rails.inc
ib vdd ibias 20u
