# Edits of a copy of the kit's DRC folder (libs.tech/klayout/tech/drc) for `rules extract`: first the rule JSON
# loses a key that a main-deck file reads (the error must name that file and line), then the key comes back with
# another value and the extra deck is moved away (the error must name the missing deck).
json: rule_decks/sg13g2_tech_default.json
delete_key: M1_b
read_by: rule_decks/beol/5_16_metal1.drc
restored_value: 1
moved_deck: rule_decks/sg13g2_maximal.drc
