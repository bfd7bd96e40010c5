* sampling clock of every testbench: period, first rising edge at the clock source, edge time and duty
.param tper=5n tclk=1n tedge=100p duty=0.5
