# Words that say a person did what was done in this project (tests/test_doer_words.py).
# No project file may hold them: what such a line means is a property of the file, and is
# said as one (a schematic written from the circuit as text, never derived from the
# layout; cells instanced one by one in the Verilog, never inferred by synthesis).
#
# This file is the one the scan passes over besides tests/fixtures (copies of inputs
# taken from elsewhere), since it must spell the words it bans.
#
# Each [[phrase]]: name (free of the words themselves, as the test module names it),
# pattern (a Python regular expression, case sense its own), in_names (true: also
# sought in Python identifiers, underscores read as spaces), found (texts the pattern
# must find) and not_found (texts like them that no phrase may find: the words a
# file may hold).  Every text of a file is read with its underscores as spaces, so
# `placed_by_hand` is found as the words it spells.
#
# "our" and "ours" are not on the list: they say whose cells (the library's, beside
# the kit's), not that anyone did anything.

[[phrase]]
name = "manner: done with the hands"
pattern = '(?i)\bby[-_ ]hand\b'
in_names = true
found = ["All cells are instantiated by hand", "placed_by_hand = True", "written By-Hand", "laid out by hand."]
not_found = ["the file written by handler.py", "on the other hand, the kit's cell is larger", "a hand-off between steps is a file"]

[[phrase]]
name = "manner: done by looking"
pattern = '(?i)\bby[-_ ](?:eye|inspection)\b|\beyeball(?:s|ed|ing)?\b|\bvisual(?:ly)?[-_ ]inspect\w*|\binspected[-_ ]visually\b'
in_names = true
found = ["widths picked by eye", "checked by inspection", "eyeballed from the waveform", "sized_by_eye",
         "visually inspected", "after a visual inspection", "inspected visually"]
not_found = ["a key by eyelet", "the eye diagram", "an inspection report of the layout", "the PNG is a visual of the layout",
             "the DRC inspects every shape"]

[[phrase]]
name = "hand-compound participle"
pattern = '(?i)\bhand(?:[-_ ](?:\w+ed|written|drawn|made|laid|built|done|crafted)|(?:written|drawn|made|crafted|picked|coded|tuned|placed|routed|edited|laid|built|sized|checked|typed|wired))\b'
in_names = true
found = ["its hand-written schematic", "a handwritten CDL", "hand-placed instances", "hand_tuned sizes", "handcrafted layout",
         "hand routed Metal2", "hand-made netlist", "hand-instantiated cells", "handpicked widths"]
not_found = ["the handler checks", "every case is handled", "a handshake of two cells", "the handle of a shape",
             "on the other hand, it is larger", "handy"]

[[phrase]]
name = "hand-compound noun"
pattern = '(?i)\bhand[-_ ](?:instances?|layouts?|placements?|routing|edits?|sizing|tuning|calculations?|netlists?|schematics?|drawings?|analysis|derivation|entry|labou?r|assembly|work)\b'
in_names = true
found = ["only the hand instances", "as hand layouts put them", "a hand calculation", "hand_edits", "Hand placement"]
not_found = ["a handle instance", "one hand, the other", "a handle-free shape"]

[[phrase]]
name = "manner: done manually"
pattern = '(?i)\bmanually\b|\bmanual[-_ ](?:placement|placing|routing|layout|edits?|editing|steps?|fix(?:es)?|tuning|sizing|instantiation|instances?|intervention|work|review|checks?|checking|inspection|entry|changes?|adjustments?|selection|drawing|labou?r|effort|process)\b'
in_names = true
found = ["cells placed manually", "Manually sized", "a manual placement step", "manual_routing = 1", "one manual fix"]
not_found = ["the kit's manual says so", "the reference manual, section 3", "manuals of the tools", "an automatic placement"]

[[phrase]]
name = "first person: I"
pattern = '''(?<![\w:/.'"-])(?<!Table )(?<!Section )(?<!Part )I(?:'(?:m|ve|d|ll))?(?= [a-z]{2,})'''
in_names = false
found = ["I wrote the schematic", "then I placed the cells", "I've checked it", "I'd size it up"]
not_found = ["*.PININFO CLK:I P:O", "VDD x I(VDD)", "the I/O library", "Table I shows", "Section II.B", "a pin of direction I",
             "V = I x R"]

[[phrase]]
name = "first person: we"
pattern = '''\b[Ww]e(?:'(?:ve|re|d|ll))?(?= [a-z]{2,})'''
in_names = false
found = ["the decks we run side by side", "We placed each cell", "we've sized it", "as we chose"]
not_found = ["assign we = en & clk;", "wire we;", "weak pull-up", "the web page", "a WE pin"]

[[phrase]]
name = "first person: me, my, us, myself, ourselves"
pattern = '\b[Mm]y\b|\b[Mm]e\b|\b(?:[Mm]yself|[Oo]urselves)\b|(?i:\b(?:by|for|to|with|from|let|lets|give|gives|gave|tell|tells|told|show|shows|showed|help|helps|helped) us\b)'
in_names = false
found = ["my sizing", "sized by me", "checked it myself", "we did it ourselves", "drawn by us", "let us place them",
         "My schematic"]
not_found = ["a delay of 5 us", "from 1 us to 2 us", "ps|ns|us|s", "the ME layer", "the mean delay", "our cells beside the kit's"]

[[phrase]]
name = "a person as the doer"
pattern = '\b(?:[Dd]esigner|[Aa]uthor|[Ee]ngineer|[Dd]eveloper|[Mm]aintainer|[Rr]eviewer|[Cc]ontributor|[Pp]rogrammer|[Tt]eam|[Cc]olleague|[Pp]erson)s?\b|\b(?:[Aa]uthored|[Ee]ngineered|[Ss]omeone|[Ss]omebody|[Pp]eople|[Ss]taff)\b|\b[Hh]umans?\b(?!-readable)'
in_names = false
found = ["limits the designer sets", "the author placed them", "our engineers sized it", "reviewed by a person",
         "people drew it", "written by a human", "human-written schematic", "the team's sizing", "someone checked it",
         "a contributor drew it", "Programmers placed them", "the staff checked it"]
not_found = ["a human-readable report", "the design sets", "the engine runs", "a personal copy is none", "authority of the kit",
             "GIT_AUTHOR_NAME", "a TEAM pin"]

[[phrase]]
name = "a user as the doer"
pattern = '(?i)\busers?\b(?! ?\+ ?system| time| cpu| seconds| mode| space)'
in_names = false
found = ["the user placed the cells", "as a user would", "users sized it"]
not_found = ["CPU seconds (user + system)", "user time of the run", "a userspace tool", "used by the flow"]

# Python identifiers (one statement each): `allowed` name no doer (a router's users of
# a resource, a loop variable); each of `found` spells a manner of work and is found.
[identifiers]
allowed = ["self.users = {}", "for me in range(2): pass", "my = we = 0"]
found = ["placed_by_hand = True", "manually_routed = 1", "sizes_hand_tuned = []"]
