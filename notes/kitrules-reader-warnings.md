# Reader warnings on a garbled GDS

A GDS with a valid header and random bytes after it made KLayout print three warning lines before its error, so the script's one-line reason came with reader noise around it. We set the reader's warning level to 0 and report only the first part of the error text, without its file name, which the reason already gives.
