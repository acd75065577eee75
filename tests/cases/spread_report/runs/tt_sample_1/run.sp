* offset sample
.option seed=11
