.subckt {cell} ibias vcm vcasn vcasp VDD VSS
* NMOS cascode bias
* The replica pair sits at VCM on a replica of the tails, so sr follows the pair's sources, and
* the level diodes hold vcasn a fixed step above sr with the current that the feed mirror gives.
Xreference ibias np VSS {reference}
Xfeed np vcasn VDD {feed}
Xreplica VDD VDD vcm vcm sr sr VSS {replica}
Xreplica_tail sr sr ibias ibias VSS VSS VSS {replica_tail}
Xlevel vcasn vcasn vcasn vcasn sr sr VSS {level}
* PMOS cascode bias
Xcopy ibias vcasp VSS {copy}
Xdiode vcasp vcasp VDD {diode}
.ends
