* first_guess
* Newton's first guess at the channel's mid-rail nodes, at the level guess that
* the including deck sets. Without it an operating point of the channel, on
* the extracted core or on the model, can converge to a false point or fail.
.nodeset v(xdut.x)={guess} v(xdut.a)={guess} v(out)={guess}
