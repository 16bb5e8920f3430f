| cell | tPLH ps |
| a | 497 |
