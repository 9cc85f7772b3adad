"""Funl's measurement code: strict readers of what ngspice writes, and the figures computed from them.

Modules: ngdata (wrdata tables, "name = number" lines, the code file), sparams (S-parameters, mu, best code),
noise (noise figure), tone (tone amplitude from a transient, tone gain), sp_post and nf_post (the benches' post
scripts). Every reader fails with MeasError on a missing, short or garbled input rather than give a figure.
"""
