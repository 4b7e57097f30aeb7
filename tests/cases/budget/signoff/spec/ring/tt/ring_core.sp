* kawcap ring core bench: corner tt
.include RUN/header.spice
.include RUN/cells.spice
.control
echo ring_done
.endc
.end
