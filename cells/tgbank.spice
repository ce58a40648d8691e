* Solflip switch bank: s0 across the piezo, four switches a flying capacitor
* ka positions take the boosted switch, since they pass every level from 0 to vrec

.subckt tgbank p n c1a c1b c2a c2b c3a c3b c4a c4b sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8
+ sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 vrec vss

* short
xs0 p n sw0 vrec vss tg

* capacitor 1
xs1 c1a p sw1 vrec vss tgboost
xs2 c1b n sw2 vrec vss tg
xs3 c1a n sw3 vrec vss tgboost
xs4 c1b p sw4 vrec vss tg

* capacitor 2
xs5 c2a p sw5 vrec vss tgboost
xs6 c2b n sw6 vrec vss tg
xs7 c2a n sw7 vrec vss tgboost
xs8 c2b p sw8 vrec vss tg

* capacitor 3
xs9 c3a p sw9 vrec vss tgboost
xs10 c3b n sw10 vrec vss tg
xs11 c3a n sw11 vrec vss tgboost
xs12 c3b p sw12 vrec vss tg

* capacitor 4
xs13 c4a p sw13 vrec vss tgboost
xs14 c4b n sw14 vrec vss tg
xs15 c4a n sw15 vrec vss tgboost
xs16 c4b p sw16 vrec vss tg
.ends tgbank
