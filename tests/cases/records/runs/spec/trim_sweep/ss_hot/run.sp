* run at ss_hot
.option seed=1 
.temp 27
.include cells.spice
.end
