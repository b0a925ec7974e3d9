* Node voltages for the stress check
* Writes every node voltage of the transient to stress.raw in the run folder.
.control
set filetype=ascii
write stress.raw allv
.endc
