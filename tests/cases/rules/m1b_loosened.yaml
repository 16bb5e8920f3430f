what: a rule table with M1.b (Metal1 space) at half the deck's value; `rules check` must name it and nothing else
edits:
  - {rule: M1.b, times: 0.5}
