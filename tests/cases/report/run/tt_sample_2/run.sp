* run at tt
.option seed=2 rshunt=1e12
