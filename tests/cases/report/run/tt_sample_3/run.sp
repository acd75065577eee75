* run at tt
.option seed=3 rshunt=1e12
