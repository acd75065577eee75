* offset sample
.option seed=13
