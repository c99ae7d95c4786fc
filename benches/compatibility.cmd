*ng_script
* sourced after ngbehavior is changed, since ngspice reads its compatibility flags with each file
