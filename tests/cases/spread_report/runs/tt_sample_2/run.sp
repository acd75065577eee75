* offset sample
.option seed=12
