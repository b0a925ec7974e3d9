* Node voltages for the stress check
* Writes every node voltage of the transient to stress.raw in the run folder.
* Keep the node voltages and source currents only: the kit's models add three inner body nodes
* to every MOS device, which the check never reads and which make up most of the file.
.save all nointernals
.control
set filetype=ascii
write stress.raw allv
.endc
