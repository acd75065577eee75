* run at tt
.option seed=1 rshunt=1e12
