* model_blocks header: corner parameters only, no kit models
.param vdd = 1.8 vref = 1.2
