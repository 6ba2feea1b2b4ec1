# Buffer risers planned from the wrong side of their channel

In the first draw of the buffer, the table in layout/buf.py that names the channel above and below each row had P1 and N2 the wrong way round. The track planner then took their risers as coming from the other side of the channel and ordered the tracks against them, and Drawing.save() refused seven Metal3 shorts (IBIAS to fold_pr, INP to pcascode and alike). The table now reads (above, below) for every row.
