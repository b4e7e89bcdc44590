# the macro's abstract: pins on their own metal, every other shape an obstruction
units internal
load hohtap_cascade
lef write hohtap_cascade.lef -hide
quit -noprompt
