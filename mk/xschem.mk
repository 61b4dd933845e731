# xschem leaf cells to SPICE
netlists: $(LEAVES:%=$(BUILD)/xschem/%.spice)

# Write the top cell as a live .subckt (top_is_subckt), because the decks
# include these netlists and instantiate the leaves by name. A stale file is
# removed first, so a failed run leaves nothing behind.
$(BUILD)/xschem/%.spice: circuits/%.sch circuits/%.sym
	@test -f "$(XSCHEMRC)" || { echo "xschem: no xschemrc at $(XSCHEMRC), set PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	cd circuits && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "xschem: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }
