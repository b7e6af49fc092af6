* sparse solver of every deck without .noise
* KLU runs the extracted core about 1.7 times as fast as ngspice's default
* solver. It breaks .noise, so the noise decks keep the default.
.option klu
